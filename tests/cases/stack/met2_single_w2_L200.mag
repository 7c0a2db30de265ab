magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect -28 0 28 40000
<< labels >>
rlabel metal2 0 20000 0 20000 0 w0
<< end >>
