magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -136 0 -68 40000
rect 68 0 136 40000
<< labels >>
rlabel locali -102 20000 -102 20000 0 w0
rlabel locali 102 20000 102 20000 0 w1
<< end >>
