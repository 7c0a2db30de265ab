magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect -56 0 56 20000
<< labels >>
rlabel metal2 0 10000 0 10000 0 w0
<< end >>
