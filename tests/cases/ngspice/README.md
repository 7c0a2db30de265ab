# ngspice test decks

The decks in this folder are small RC lines that load no PDK models, so each run takes about 0.1 s.
`rc.sp` is the good case (its 50 % delay is RC ln 2, 693.1 ps), and every other deck fails in one way
that the runner must report.

The folder `logs` holds decks together with the output that ngspice-45 printed for them, so that the
output parser is tested on real text. Each output was made in a folder that held the PDK's
`libs.tech/ngspice/spinit` as `.spiceinit`, with

    ngspice -b NAME.sp > NAME.out 2>&1

The outputs end in `.out` rather than `.log` because git ignores `*.log` in this repository.
`kit_sweep.sp` loads the sky130A models through `$PDK_ROOT`. `aborted_sweep.sp` is the case that
matters most, because its second point aborts and ngspice then prints the stale value `delay_b = 0`.
