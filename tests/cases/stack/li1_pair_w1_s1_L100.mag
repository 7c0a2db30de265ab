magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -51 0 -17 20000
rect 17 0 51 20000
<< labels >>
rlabel locali -34 10000 -34 10000 0 w0
rlabel locali 34 10000 34 10000 0 w1
<< end >>
