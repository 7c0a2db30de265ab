magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -68 0 68 20000
<< labels >>
rlabel locali 0 10000 0 10000 0 w0
<< end >>
