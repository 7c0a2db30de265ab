magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -51 0 -17 40000
rect 17 0 51 40000
<< labels >>
rlabel locali -34 20000 -34 20000 0 w0
rlabel locali 34 20000 34 20000 0 w1
<< end >>
