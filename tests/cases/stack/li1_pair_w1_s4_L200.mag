magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -102 0 -68 40000
rect 68 0 102 40000
<< labels >>
rlabel locali -85 20000 -85 20000 0 w0
rlabel locali 85 20000 85 20000 0 w1
<< end >>
