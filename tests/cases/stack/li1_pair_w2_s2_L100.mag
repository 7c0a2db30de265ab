magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -102 0 -34 20000
rect 34 0 102 20000
<< labels >>
rlabel locali -68 10000 -68 10000 0 w0
rlabel locali 68 10000 68 10000 0 w1
<< end >>
