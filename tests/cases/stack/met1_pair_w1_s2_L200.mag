magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect -56 0 -28 40000
rect 28 0 56 40000
<< labels >>
rlabel metal1 -42 20000 -42 20000 0 w0
rlabel metal1 42 20000 42 20000 0 w1
<< end >>
