magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect -70 0 -14 40000
rect 14 0 70 40000
<< labels >>
rlabel metal2 -42 20000 -42 20000 0 w0
rlabel metal2 42 20000 42 20000 0 w1
<< end >>
