* Two MOSFET subcircuits and a resistor
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.ends
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.ends
.subckt sky130_fd_pr__res_generic_po t1 t2 w=1 l=1
.ends
