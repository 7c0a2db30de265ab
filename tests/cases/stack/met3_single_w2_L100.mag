magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect -60 0 60 20000
<< labels >>
rlabel metal3 0 10000 0 10000 0 w0
<< end >>
