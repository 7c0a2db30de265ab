magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -109 0 -75 40000
rect -17 0 17 40000
rect 75 0 109 40000
<< labels >>
rlabel locali -92 20000 -92 20000 0 w0
rlabel locali 0 20000 0 20000 0 w1
rlabel locali 92 20000 92 20000 0 w2
<< end >>
