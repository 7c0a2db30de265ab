magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect -90 0 -30 20000
rect 30 0 90 20000
<< labels >>
rlabel metal3 -60 10000 -60 10000 0 w0
rlabel metal3 60 10000 60 10000 0 w1
<< end >>
