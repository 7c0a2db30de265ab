magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect -180 0 -120 40000
rect 120 0 180 40000
<< labels >>
rlabel metal3 -150 20000 -150 20000 0 w0
rlabel metal3 150 20000 150 20000 0 w1
<< end >>
