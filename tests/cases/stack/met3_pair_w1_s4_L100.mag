magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect -180 0 -120 20000
rect 120 0 180 20000
<< labels >>
rlabel metal3 -150 10000 -150 10000 0 w0
rlabel metal3 150 10000 150 10000 0 w1
<< end >>
