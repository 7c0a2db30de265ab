magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect -90 0 -30 40000
rect 30 0 90 40000
<< labels >>
rlabel metal3 -60 20000 -60 20000 0 w0
rlabel metal3 60 20000 60 20000 0 w1
<< end >>
