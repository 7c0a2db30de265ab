magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -109 0 -75 20000
rect -17 0 17 20000
rect 75 0 109 20000
<< labels >>
rlabel locali -92 10000 -92 10000 0 w0
rlabel locali 0 10000 0 10000 0 w1
rlabel locali 92 10000 92 10000 0 w2
<< end >>
