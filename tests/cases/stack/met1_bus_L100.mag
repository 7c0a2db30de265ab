magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect -82 0 -54 20000
rect -14 0 14 20000
rect 54 0 82 20000
<< labels >>
rlabel metal1 -68 10000 -68 10000 0 w0
rlabel metal1 0 10000 0 10000 0 w1
rlabel metal1 68 10000 68 10000 0 w2
<< end >>
