magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -85 0 -17 40000
rect 17 0 85 40000
<< labels >>
rlabel locali -51 20000 -51 20000 0 w0
rlabel locali 51 20000 51 20000 0 w1
<< end >>
