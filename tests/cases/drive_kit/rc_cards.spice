* Generic resistor cards, one per case
.param   tc1rl1= 6.0e-4
.param   tc2rl1= -3.7e-7
.param
+ tc1rm1= 3.2m
+ tc2rm1= 310n
.param   tc1rm2= 3.161e-3
.param   tc1rm3= 3.424e-3
.param   tc2rm3= -7.739e-7
.param   tc1rm4= 3.424e-3
.param   tc2rm4= -7.739e-7
.model sky130_fd_pr__res_generic_l1 r tc1r = {tc1rl1} tc2r = {tc2rl1} rsh = {rl1} tnom = 25.0
.model sky130_fd_pr__res_generic_m1 r tc1r=tc1rm1 tc2r=tc2rm1
+ rsh=rm1 tnom=30
.model sky130_fd_pr__res_generic_m2 r tc1r = {tc1rm2} tc2r = {tc2rm2} rsh = {rm2} tnom = 30.0
.model sky130_fd_pr__res_generic_m3 r tc1r = {tc1rm3} tc2r = {tc2rm3} rsh = {rm3}
.model sky130_fd_pr__res_generic_m4 r tc1r = {tc1rm4} tc2r = {"tc2rm4*2"} rsh = {rm4} tnom = 30.0
