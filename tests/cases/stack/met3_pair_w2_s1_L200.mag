magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect -150 0 -30 40000
rect 30 0 150 40000
<< labels >>
rlabel metal3 -90 20000 -90 20000 0 w0
rlabel metal3 90 20000 90 20000 0 w1
<< end >>
