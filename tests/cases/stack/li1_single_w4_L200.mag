magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect -68 0 68 40000
<< labels >>
rlabel locali 0 20000 0 20000 0 w0
<< end >>
