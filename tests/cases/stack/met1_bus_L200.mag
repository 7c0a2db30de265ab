magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect -82 0 -54 40000
rect -14 0 14 40000
rect 54 0 82 40000
<< labels >>
rlabel metal1 -68 20000 -68 20000 0 w0
rlabel metal1 0 20000 0 20000 0 w1
rlabel metal1 68 20000 68 20000 0 w2
<< end >>
