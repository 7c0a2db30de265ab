rc sweep with mistakes in its control block
.param rv=1k
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out {rv}
C1 out 0 1p
.control
tran 1p 10n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran slope deriv v(out) at=2n
meas tran late trig v(in) val=0.5 rise=1 targ v(nosuch) val=0.5 rise=1
echo "delay_a = $&delay"
alterparam nosuchparam=3
measure tran extra find v(out) at=5n
reset
tran 1p 10n
echo "delay_b = $&delay"
.endc
.end
