sky130 inverter into two loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param cl=10f
XMN out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Vdd vdd 0 1.8
Vin in 0 pwl(0 0 100p 0 120p 1.8)
C1 out 0 {cl}
.control
tran 1p 1n
meas tran dfall trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
echo "dfall_10f = $&dfall"
alterparam cl=20f
reset
tran 1p 1n
meas tran dfall trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
echo "dfall_20f = $&dfall"
.endc
.end
