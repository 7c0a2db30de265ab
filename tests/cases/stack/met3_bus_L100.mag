magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect -166 0 -106 20000
rect -30 0 30 20000
rect 106 0 166 20000
<< labels >>
rlabel metal3 -136 10000 -136 10000 0 w0
rlabel metal3 0 10000 0 10000 0 w1
rlabel metal3 136 10000 136 10000 0 w2
<< end >>
