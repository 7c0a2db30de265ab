magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect -56 0 -28 20000
rect 28 0 56 20000
<< labels >>
rlabel metal2 -42 10000 -42 10000 0 w0
rlabel metal2 42 10000 42 10000 0 w1
<< end >>
