# Drive step

Made by `suvira drive --devices nfet_01v8,nfet_01v8_lvt,pfet_01v8,pfet_01v8_hvt,nfet_g5v0d10v5,pfet_g5v0d10v5 --wire met2:1500um --stack build/stack --cache build/drive_report/cache --out build/drive_report/cold` with configuration `suvira.toml` at commit ee327bbbe95d, in 93 s. Parts run: line, current, wire.

The wire is 1500 um of met2, the nominal met2_single_w1 of the stack `build/stack` (made by `suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack` at commit 7736dda07139): R 1.23762 ohm/um at 30 C, Cg 73.0953 aF/um, in 20 pi-sections. R follows the kit's tc1 0.003161 /K and tc2 -7.272e-07 /K^2.

## Far end

Delay runs from the input's threshold to the far end's, and slew is the far end's time between the slew thresholds, both from the sky130_fd_sc_hd tt Liberty header. The input ramp's 20-80 % time is 100 ps. A fall is the far end falling.

| corner | driver | supply (V) | temperature (C) | R(T) / R | delay fall (ps) | slew fall (ps) | delay rise (ps) | slew rise (ps) | step (ps) | stop (ns) | estimate / delay | step error (%) | deck (s) | from cache |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hd | 1.8 | 25 | 0.9842 | 180.22 | 184.47 | 314.69 | 354.44 | 3.3852 | 3.025 | 0.882 | 0.0064 | 8.0 | no |
| tt_025C_1v80 | std | 1.8 | 25 | 0.9842 | 180.77 | 184.02 | 256.72 | 299.53 | 3.3852 | 2.866 | 0.874 | 0.0033 | 8.5 | no |
| tt_025C_1v80 | lvt | 1.8 | 25 | 0.9842 | 162.11 | 172.70 | 257.15 | 298.90 | 3.1243 | 2.736 | 0.873 | 0.0109 | 9.1 | no |
| tt_025C_1v80 | lvt_hvt | 1.8 | 25 | 0.9842 | 161.55 | 173.11 | 314.73 | 353.68 | 3.1243 | 2.895 | 0.882 | 0.0121 | 8.0 | no |
| tt_025C_1v80 | g5 | 5 | 25 | 0.9842 | 201.17 | 219.05 | 214.29 | 248.27 | 3.8684 | 3.120 | 0.903 | 0.0099 | 7.6 | no |
| tt_025C_1v20 | hd | 1.2 | 25 | 0.9842 | 297.08 | 292.51 | 859.50 | 1049.74 | 5.2249 | 5.375 | 0.877 | 0.0143 | 7.9 | no |
| tt_025C_1v20 | std | 1.2 | 25 | 0.9842 | 297.80 | 294.25 | 507.06 | 613.86 | 5.2249 | 4.408 | 0.852 | 0.0139 | 7.9 | no |
| tt_025C_1v20 | lvt | 1.2 | 25 | 0.9842 | 230.29 | 227.79 | 506.29 | 612.49 | 4.1307 | 3.861 | 0.853 | 0.0071 | 6.8 | no |
| tt_025C_1v20 | lvt_hvt | 1.2 | 25 | 0.9842 | 229.74 | 226.19 | 858.57 | 1047.57 | 4.1307 | 4.828 | 0.878 | 0.0065 | 7.2 | no |
| tt_025C_1v20 | g5 | 1.2 | 25 | 0.9842 | 888.50 | 1008.58 | 2553.00 | 3130.23 | 8.3333 | 15.015 | 0.875 | 0.0185 | 7.1 | no |
| ss_125C_1v20 | hd | 1.2 | 125 | 1.2937 | 371.41 | 393.72 | 759.10 | 900.75 | 6.9166 | 6.051 | 0.919 | 0.0185 | 6.3 | no |
| ss_125C_1v20 | std | 1.2 | 125 | 1.2937 | 372.78 | 392.99 | 463.26 | 567.69 | 6.9166 | 5.220 | 0.908 | 0.0178 | 5.5 | no |
| ss_125C_1v20 | lvt | 1.2 | 125 | 1.2937 | 305.44 | 327.00 | 462.46 | 566.42 | 5.7119 | 4.618 | 0.909 | 0.0098 | 7.0 | no |
| ss_125C_1v20 | lvt_hvt | 1.2 | 125 | 1.2937 | 304.36 | 327.49 | 757.88 | 898.75 | 5.7119 | 5.449 | 0.921 | 0.0097 | 7.1 | no |
| ss_125C_1v20 | g5 | 1.2 | 125 | 1.2937 | 1068.31 | 1247.32 | 1835.20 | 2206.22 | 8.3333 | 14.905 | 0.885 | 0.0173 | 6.8 | no |
| ff_n40C_1v80 | hd | 1.8 | -40 | 0.7752 | 145.57 | 141.86 | 302.25 | 336.89 | 2.6080 | 2.574 | 0.849 | 0.0111 | 6.9 | no |
| ff_n40C_1v80 | std | 1.8 | -40 | 0.7752 | 145.90 | 141.48 | 245.90 | 278.34 | 2.6080 | 2.429 | 0.847 | 0.0105 | 8.0 | no |
| ff_n40C_1v80 | lvt | 1.8 | -40 | 0.7752 | 130.15 | 134.34 | 246.10 | 277.80 | 2.4428 | 2.346 | 0.846 | 0.0081 | 6.9 | no |
| ff_n40C_1v80 | lvt_hvt | 1.8 | -40 | 0.7752 | 129.80 | 134.70 | 301.32 | 336.24 | 2.4428 | 2.492 | 0.852 | 0.0123 | 7.0 | no |
| ff_n40C_1v80 | g5 | 5 | -40 | 0.7752 | 172.41 | 179.63 | 182.49 | 200.81 | 3.2218 | 2.695 | 0.883 | 0.0106 | 7.0 | no |

The largest step is 1/50 of the smaller edge's hand estimate of the delay, or 1/20 of the input ramp where that is less, and the windows after the two input edges are 10 and 3 estimates long. Each deck runs its nominal point again at 1/10 of the step and 2 times the windows. The greatest change of a far-end delay or slew is 0.01855 % (`step_error_pct`, the fall delay of hd at ss_125C_1v20, 371.41 ps against 371.48 ps; max 0.05 %), so the check passes. The column estimate / delay gives the lesser of the two edges' hand estimates over their measured delays.

## Checks

The line alone (1856.43 ohm, 109.643 fF, 20 sections), driven by an ideal step, reaches 50 % at its far end in 77.0887 ps, against 0.3787 R C = 77.0823 ps. `hand_error_pct` is 0.008269 % (max 1), so the check passes. The window ends at 4 hand values, and a far end that never reaches 50 % counts as 100 %.

Each driver's on-current at Vgs = Vds = its supply, as the driver writer draws it, against the sum of bare devices of its fingers written from the configured sizes. `on_current_error_pct` is 0 % (max 1), at hd n at tt_025C_1v80, so the check passes.


## Time

The run above took 93.3 s with an empty cache and 2.1 s again with the full one (2.25 % of the cold run), each with two workers on cores 2,3. That is the work of the drive, line and current benches over the four corners, except that in a sign-off run the drive bench also runs the current deck of its corner when the current bench has not cached it yet.

Made by `suvira drive-speed --stack build/stack --wire met2:1500um --out build/drive_report/speed --config suvira.toml` at commit ee327bbbe95d, uncached. Each deck's time is the least of 3 ngspice sessions. The time per point is the difference of the two decks without the step check over 40 points, and the rest of the one-point deck is the model load and set-up. The step check's rerun of the nominal point at a tenth of the step and twice the windows is the third deck's time over the first's.

| driver | corner | deck of 1 point (s) | deck of 41 points (s) | 1 point and step check (s) | per point (s) | model load and set-up (s) | step check (s) |
|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 6.34 | 9.29 | 8.41 | 0.074 | 6.26 | 2.07 |

This file was written by scripts/report_drive from build/drive_report/cold/report.md, the two run times and build/drive_report/speed/speed.md.
