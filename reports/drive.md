# Drive step

Made by `suvira drive --devices nfet_01v8,nfet_01v8_lvt,pfet_01v8,pfet_01v8_hvt,nfet_g5v0d10v5,pfet_g5v0d10v5 --wire met2:1500um --stack build/stack --cache build/drive_report/cache --out build/drive_report/cold` with configuration `suvira.toml` at commit 459432bf0e23, in 127 s. Parts run: line, current, wire.

The wire is 1500 um of met2, the nominal met2_single_w1 of the stack `build/stack` (made by `suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack` at commit 2dc8294ec185): R 1.23762 ohm/um at 30 C, Cg 73.0953 aF/um, in 20 pi-sections. R follows the kit's tc1 0.003161 /K and tc2 -7.272e-07 /K^2.

## Far end

Delay runs from the input's threshold to the far end's, and slew is the far end's time between the slew thresholds, both from the sky130_fd_sc_hd tt Liberty header. The input ramp's 20-80 % time is 100 ps. A fall is the far end falling.

| corner | driver | supply (V) | temperature (C) | R(T) / R | delay fall (ps) | slew fall (ps) | delay rise (ps) | slew rise (ps) | step (ps) | stop (ns) | deck (s) | from cache |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hd | 1.8 | 25 | 0.9842 | 180.22 | 184.46 | 314.70 | 354.44 | 0.2434 | 3.439 | 12.1 | no |
| tt_025C_1v80 | std | 1.8 | 25 | 0.9842 | 180.77 | 184.01 | 256.72 | 299.53 | 0.2434 | 3.191 | 9.9 | no |
| tt_025C_1v80 | lvt | 1.8 | 25 | 0.9842 | 162.10 | 172.68 | 257.16 | 298.91 | 0.2312 | 3.130 | 11.6 | no |
| tt_025C_1v80 | lvt_hvt | 1.8 | 25 | 0.9842 | 161.54 | 173.08 | 314.74 | 353.68 | 0.2312 | 3.378 | 10.7 | no |
| tt_025C_1v80 | g5 | 5 | 25 | 0.9842 | 201.17 | 219.08 | 214.28 | 248.25 | 0.2696 | 3.245 | 9.5 | no |
| tt_025C_1v20 | hd | 1.2 | 25 | 0.9842 | 297.12 | 292.49 | 859.53 | 1049.67 | 0.3292 | 6.093 | 11.9 | no |
| tt_025C_1v20 | std | 1.2 | 25 | 0.9842 | 297.84 | 294.23 | 507.08 | 613.86 | 0.3292 | 4.589 | 11.2 | no |
| tt_025C_1v20 | lvt | 1.2 | 25 | 0.9842 | 230.30 | 227.77 | 506.30 | 612.49 | 0.2781 | 4.333 | 9.7 | no |
| tt_025C_1v20 | lvt_hvt | 1.2 | 25 | 0.9842 | 229.75 | 226.19 | 858.52 | 1047.51 | 0.2781 | 5.837 | 11.5 | no |
| tt_025C_1v20 | g5 | 1.2 | 25 | 0.9842 | 888.66 | 1008.55 | 2552.88 | 3130.10 | 0.8185 | 15.459 | 10.8 | no |
| ss_125C_1v20 | hd | 1.2 | 125 | 1.2937 | 371.48 | 393.70 | 759.14 | 900.73 | 0.4350 | 6.492 | 9.3 | no |
| ss_125C_1v20 | std | 1.2 | 125 | 1.2937 | 372.85 | 392.96 | 463.29 | 567.68 | 0.4350 | 5.199 | 9.7 | no |
| ss_125C_1v20 | lvt | 1.2 | 125 | 1.2937 | 305.47 | 326.99 | 462.47 | 566.41 | 0.3788 | 4.918 | 10.4 | no |
| ss_125C_1v20 | lvt_hvt | 1.2 | 125 | 1.2937 | 304.39 | 327.49 | 757.87 | 898.73 | 0.3788 | 6.211 | 10.8 | no |
| ss_125C_1v20 | g5 | 1.2 | 125 | 1.2937 | 1068.49 | 1247.31 | 1834.88 | 2206.06 | 1.0065 | 13.700 | 9.6 | no |
| ff_n40C_1v80 | hd | 1.8 | -40 | 0.7752 | 145.56 | 141.84 | 302.26 | 336.89 | 0.1890 | 2.979 | 9.9 | no |
| ff_n40C_1v80 | std | 1.8 | -40 | 0.7752 | 145.89 | 141.46 | 245.91 | 278.34 | 0.1890 | 2.752 | 10.4 | no |
| ff_n40C_1v80 | lvt | 1.8 | -40 | 0.7752 | 130.14 | 134.33 | 246.10 | 277.80 | 0.1812 | 2.714 | 10.4 | no |
| ff_n40C_1v80 | lvt_hvt | 1.8 | -40 | 0.7752 | 129.79 | 134.69 | 301.32 | 336.23 | 0.1812 | 2.941 | 9.7 | no |
| ff_n40C_1v80 | g5 | 5 | -40 | 0.7752 | 172.40 | 179.63 | 182.48 | 200.79 | 0.2205 | 2.752 | 6.7 | no |

The transient's largest step comes from a hand estimate of the delay made before the run. Against the measured delays it is at most 0.1431 % (`step_pct_of_delay`, at the fall of lvt_hvt at tt_025C_1v80; max 0.2 %, which is 1/500), so the check passes.

## Checks

The line alone (1856.43 ohm, 109.643 fF, 20 sections), driven by an ideal step, reaches 50 % at its far end in 77.0887 ps, against 0.3787 R C = 77.0823 ps. `hand_error_pct` is 0.008269 % (max 1), so the check passes. The window ends at 4 hand values, and a far end that never reaches 50 % counts as 100 %.

Each driver's on-current at Vgs = Vds = its supply, as the driver writer draws it, against the sum of bare devices of its fingers written from the configured sizes. `on_current_error_pct` is 0 % (max 1), at hd n at tt_025C_1v80, so the check passes.


## Time

The run above took 127.1 s with an empty cache and 2.8 s again with the full one (2.20 % of the cold run), each with two workers on cores 4,5. That is the work of the drive, line and current benches over the four corners, except that in a sign-off run the drive bench also runs the current deck of its corner when the current bench has not cached it yet.

Made by `suvira drive-speed --stack build/stack --wire met2:1500um --out build/drive_report/speed --config suvira.toml` at commit 459432bf0e23, one ngspice session each, uncached. The time per point is the difference of the two decks over 5 points, and the rest of the one-point deck is the model load and set-up.

| driver | corner | deck of 1 point (s) | deck of 6 points (s) | per point (s) | model load and set-up (s) |
|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 6.89 | 13.26 | 1.275 | 5.62 |

This file was written by scripts/report_drive from build/drive_report/cold/report.md, the two run times and build/drive_report/speed/speed.md.
