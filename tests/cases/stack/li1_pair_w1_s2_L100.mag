magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -68 0 -34 20000
rect 34 0 68 20000
<< labels >>
rlabel locali -51 10000 -51 10000 0 w0
rlabel locali 51 10000 51 10000 0 w1
<< end >>
