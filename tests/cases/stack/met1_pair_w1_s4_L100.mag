magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect -84 0 -56 20000
rect 56 0 84 20000
<< labels >>
rlabel metal1 -70 10000 -70 10000 0 w0
rlabel metal1 70 10000 70 10000 0 w1
<< end >>
