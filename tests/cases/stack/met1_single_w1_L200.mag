magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect -14 0 14 40000
<< labels >>
rlabel metal1 0 20000 0 20000 0 w0
<< end >>
