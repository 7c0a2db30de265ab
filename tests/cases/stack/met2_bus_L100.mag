magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect -106 0 -78 20000
rect -14 0 14 20000
rect 78 0 106 20000
<< labels >>
rlabel metal2 -92 10000 -92 10000 0 w0
rlabel metal2 0 10000 0 10000 0 w1
rlabel metal2 92 10000 92 10000 0 w2
<< end >>
