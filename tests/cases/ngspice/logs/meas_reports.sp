rc line with one-value measures echoed under their own names
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 1p 10n
meas tran vmid find v(out) at=5n
meas tran tcross when v(out)=0.5
meas tran abcdefghijklmnopqrs find v(out) at=5n
meas tran abcdefghijklmnopqrst find v(out) at=5n
meas tran abcdefghijklmnopqrstu find v(out) at=5n
meas tran current find i(vin) at=1.5n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "vmid = $&vmid"
echo "tcross = $&tcross"
echo "current = $&current"
echo "delay = $&delay"
.endc
.end
