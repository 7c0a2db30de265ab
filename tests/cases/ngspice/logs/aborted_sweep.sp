rc sweep whose second point aborts
.param gain=0
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
B1 loop 0 V = gain > 0.5 ? (v(loop) < 0.5 ? 1 : 0) : 0
R2 loop 0 1k
.control
tran 1p 10n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "delay_a = $&delay"
alterparam gain=1
reset
tran 1p 10n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "delay_b = $&delay"
.endc
.end
