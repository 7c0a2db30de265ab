magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -102 0 -68 20000
rect 68 0 102 20000
<< labels >>
rlabel locali -85 10000 -85 10000 0 w0
rlabel locali 85 10000 85 10000 0 w1
<< end >>
