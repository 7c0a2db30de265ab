magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect -112 0 -56 40000
rect 56 0 112 40000
<< labels >>
rlabel metal2 -84 20000 -84 20000 0 w0
rlabel metal2 84 20000 84 20000 0 w1
<< end >>
