rc line, 1 kOhm and 1 pF driven by a 1 ps step
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 1p 10n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "delay = $&delay"
.endc
.end
