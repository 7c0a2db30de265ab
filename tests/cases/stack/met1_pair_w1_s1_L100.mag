magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect -42 0 -14 20000
rect 14 0 42 20000
<< labels >>
rlabel metal1 -28 10000 -28 10000 0 w0
rlabel metal1 28 10000 28 10000 0 w1
<< end >>
