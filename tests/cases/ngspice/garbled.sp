rc line that prints a garbled value
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 1p 10n
echo "delay = 1.2e-1x0"
.endc
.end
