magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -34 0 34 20000
<< labels >>
rlabel locali 0 10000 0 10000 0 w0
<< end >>
