magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect -42 0 -14 20000
rect 14 0 42 20000
<< labels >>
rlabel metal2 -28 10000 -28 10000 0 w0
rlabel metal2 28 10000 28 10000 0 w1
<< end >>
