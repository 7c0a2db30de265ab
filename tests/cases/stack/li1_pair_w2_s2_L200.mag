magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -102 0 -34 40000
rect 34 0 102 40000
<< labels >>
rlabel locali -68 20000 -68 20000 0 w0
rlabel locali 68 20000 68 20000 0 w1
<< end >>
