# Drive step

Made by `suvira drive --devices nfet_01v8,nfet_01v8_lvt,pfet_01v8,pfet_01v8_hvt,nfet_g5v0d10v5,pfet_g5v0d10v5 --wire met2:1500um --stack build/stack --fit build/fit --cache build/drive_report/cache --out build/drive_report/cold` with configuration `suvira.toml` at commit 1263c9065b68, in 234 s. Parts run: line, current, wire.

The wire is 1500 um of met2, the nominal met2_single_w1 of the stack `build/stack` (made by `suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack` at commit a3b5b40c4814): R 1.23762 ohm/um at 30 C, Cg 73.0953 aF/um, in 20 pi-sections. R follows the kit's tc1 0.003161 /K and tc2 -7.272e-07 /K^2. The coupled line is met2_pair_w1_s1, two such lines each with its own Cg 41.8973 aF/um, joined section by section through Cp 117.163 aF/um. The victim is driven, and its neighbour's driver of the same kind, its input at 0 V, holds it quiet. The polynomial points come from `build/fit` (made by `suvira fit build/stack --out build/fit --stack-key 6b9755ad80c9921e84edfb2ad4b092d265a8b4018239189e7e2d63c10a9aa2ed` at commit a3b5b40c4814).

## Far end

Delay runs from the input's threshold to the far end's, and slew is the far end's time between the slew thresholds, both from the sky130_fd_sc_hd tt Liberty header. The input ramp's 20-80 % time is 100 ps. A fall is the far end falling. The table gives the nominal point with its directly solved values.

| corner | driver | supply (V) | temperature (C) | R(T) / R | line | delay fall (ps) | slew fall (ps) | delay rise (ps) | slew rise (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hd | 1.8 | 25 | 0.9842 | single | 180.23 | 184.47 | 314.68 | 354.44 |
| tt_025C_1v80 | hd | 1.8 | 25 | 0.9842 | coupled | 210.60 | 399.55 | 450.52 | 828.81 |
| tt_025C_1v80 | std | 1.8 | 25 | 0.9842 | single | 180.77 | 184.02 | 256.71 | 299.53 |
| tt_025C_1v80 | std | 1.8 | 25 | 0.9842 | coupled | 216.67 | 426.19 | 361.45 | 724.22 |
| tt_025C_1v80 | lvt | 1.8 | 25 | 0.9842 | single | 162.10 | 172.69 | 257.15 | 298.91 |
| tt_025C_1v80 | lvt | 1.8 | 25 | 0.9842 | coupled | 191.44 | 398.69 | 361.49 | 723.81 |
| tt_025C_1v80 | lvt_hvt | 1.8 | 25 | 0.9842 | single | 161.55 | 173.10 | 314.74 | 353.69 |
| tt_025C_1v80 | lvt_hvt | 1.8 | 25 | 0.9842 | coupled | 186.07 | 371.20 | 448.76 | 828.25 |
| tt_025C_1v80 | g5 | 5 | 25 | 0.9842 | single | 201.18 | 219.10 | 214.28 | 248.25 |
| tt_025C_1v80 | g5 | 5 | 25 | 0.9842 | coupled | 266.02 | 511.96 | 297.83 | 594.72 |
| tt_025C_1v20 | hd | 1.2 | 25 | 0.9842 | single | 297.08 | 292.51 | 859.41 | 1049.73 |
| tt_025C_1v20 | hd | 1.2 | 25 | 0.9842 | coupled | 331.69 | 396.87 | 1453.35 | 2305.98 |
| tt_025C_1v20 | std | 1.2 | 25 | 0.9842 | single | 297.80 | 294.25 | 507.00 | 613.88 |
| tt_025C_1v20 | std | 1.2 | 25 | 0.9842 | coupled | 352.94 | 496.60 | 788.82 | 1380.87 |
| tt_025C_1v20 | lvt | 1.2 | 25 | 0.9842 | single | 230.29 | 227.78 | 506.20 | 612.51 |
| tt_025C_1v20 | lvt | 1.2 | 25 | 0.9842 | coupled | 259.85 | 372.30 | 788.34 | 1379.73 |
| tt_025C_1v20 | lvt_hvt | 1.2 | 25 | 0.9842 | single | 229.74 | 226.19 | 858.44 | 1047.57 |
| tt_025C_1v20 | lvt_hvt | 1.2 | 25 | 0.9842 | coupled | 247.70 | 303.33 | 1453.22 | 2303.97 |
| tt_025C_1v20 | g5 | 1.2 | 25 | 0.9842 | single | 888.51 | 1008.58 | 2553.00 | 3130.21 |
| tt_025C_1v20 | g5 | 1.2 | 25 | 0.9842 | coupled | 1045.83 | 1339.18 | 4576.62 | 6667.96 |
| ss_125C_1v20 | hd | 1.2 | 125 | 1.2937 | single | 371.43 | 393.72 | 759.06 | 900.76 |
| ss_125C_1v20 | hd | 1.2 | 125 | 1.2937 | coupled | 438.97 | 653.09 | 1210.82 | 1989.82 |
| ss_125C_1v20 | std | 1.2 | 125 | 1.2937 | single | 372.79 | 392.99 | 463.25 | 567.69 |
| ss_125C_1v20 | std | 1.2 | 125 | 1.2937 | coupled | 471.05 | 813.23 | 684.03 | 1316.94 |
| ss_125C_1v20 | lvt | 1.2 | 125 | 1.2937 | single | 305.45 | 327.00 | 462.43 | 566.41 |
| ss_125C_1v20 | lvt | 1.2 | 125 | 1.2937 | coupled | 368.93 | 678.81 | 683.22 | 1315.97 |
| ss_125C_1v20 | lvt_hvt | 1.2 | 125 | 1.2937 | single | 304.37 | 327.49 | 757.81 | 898.75 |
| ss_125C_1v20 | lvt_hvt | 1.2 | 125 | 1.2937 | coupled | 346.99 | 529.53 | 1209.90 | 1988.12 |
| ss_125C_1v20 | g5 | 1.2 | 125 | 1.2937 | single | 1068.31 | 1247.32 | 1835.20 | 2206.36 |
| ss_125C_1v20 | g5 | 1.2 | 125 | 1.2937 | coupled | 1376.92 | 2088.34 | 3090.83 | 4685.57 |
| ff_n40C_1v80 | hd | 1.8 | -40 | 0.7752 | single | 145.56 | 141.85 | 302.24 | 336.90 |
| ff_n40C_1v80 | hd | 1.8 | -40 | 0.7752 | coupled | 164.40 | 267.13 | 438.73 | 764.44 |
| ff_n40C_1v80 | std | 1.8 | -40 | 0.7752 | single | 145.90 | 141.47 | 245.90 | 278.34 |
| ff_n40C_1v80 | std | 1.8 | -40 | 0.7752 | coupled | 168.82 | 297.95 | 350.99 | 651.43 |
| ff_n40C_1v80 | lvt | 1.8 | -40 | 0.7752 | single | 130.15 | 134.34 | 246.10 | 277.80 |
| ff_n40C_1v80 | lvt | 1.8 | -40 | 0.7752 | coupled | 148.95 | 279.81 | 350.63 | 651.06 |
| ff_n40C_1v80 | lvt_hvt | 1.8 | -40 | 0.7752 | single | 129.80 | 134.70 | 301.31 | 336.24 |
| ff_n40C_1v80 | lvt_hvt | 1.8 | -40 | 0.7752 | coupled | 145.04 | 249.79 | 436.82 | 763.91 |
| ff_n40C_1v80 | g5 | 5 | -40 | 0.7752 | single | 172.41 | 179.65 | 182.47 | 200.79 |
| ff_n40C_1v80 | g5 | 5 | -40 | 0.7752 | coupled | 228.00 | 411.01 | 251.68 | 474.73 |

The slowest and fastest corner of each driver are those of the greater of its two edges' delays on the single line at the nominal point, among the corners of this run. Of equal delays the corner run first is named.

| driver | slowest corner | its delay (ps) | fastest corner | its delay (ps) |
|---|---|---|---|---|
| hd | tt_025C_1v20 | 859.41 | ff_n40C_1v80 | 302.24 |
| std | tt_025C_1v20 | 507.00 | ff_n40C_1v80 | 245.90 |
| lvt | tt_025C_1v20 | 506.20 | ff_n40C_1v80 | 246.10 |
| lvt_hvt | tt_025C_1v20 | 858.44 | ff_n40C_1v80 | 301.31 |
| g5 | tt_025C_1v20 | 2553.00 | ff_n40C_1v80 | 182.47 |

## Polynomial against direct

Each deck runs the nominal point and 12 held-out points of the stack, which the fit never saw, three times each: with the directly solved R, Cg and Cp, and with the order-1 and order-2 polynomials of the fit as written. R carries the temperature factor in every case. An error is |poly - direct| / max(direct, 40 ps), so below 40 ps the bound of 5 % is one of 2 ps. Order 2 is gated (`delay_error_pct` and `slew_error_pct`), and order 1 is printed beside it and gates nothing. Each cell gives the worst error with its point and far-end edge.

| corner | driver | line | order 1 delay (%) | order 1 slew (%) | order 2 delay (%) | order 2 slew (%) | state |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hd | single | 2.998 (held10 fall) | 4.879 (held10 fall) | 0.608 (held9 fall) | 0.917 (held1 fall) |  |
| tt_025C_1v80 | hd | coupled | 3.321 (held10 fall) | 11.717 (held4 fall) | 0.668 (held9 fall) | 1.492 (held3 fall) |  |
| tt_025C_1v80 | std | single | 3.010 (held10 fall) | 4.884 (held10 fall) | 0.609 (held9 fall) | 0.922 (held1 fall) |  |
| tt_025C_1v80 | std | coupled | 3.381 (held10 fall) | 10.721 (held4 fall) | 0.672 (held9 fall) | 1.317 (held3 fall) |  |
| tt_025C_1v80 | lvt | single | 3.546 (held10 fall) | 5.805 (held10 fall) | 0.682 (held9 fall) | 1.006 (held1 fall) |  |
| tt_025C_1v80 | lvt | coupled | 3.940 (held10 fall) | 12.255 (held4 fall) | 0.760 (held9 fall) | 1.501 (held3 fall) |  |
| tt_025C_1v80 | lvt_hvt | single | 3.534 (held10 fall) | 5.793 (held10 fall) | 0.678 (held9 fall) | 1.001 (held1 fall) |  |
| tt_025C_1v80 | lvt_hvt | coupled | 3.844 (held10 fall) | 13.007 (held4 fall) | 0.756 (held9 fall) | 1.676 (held3 fall) |  |
| tt_025C_1v80 | g5 | single | 3.282 (held10 rise) | 3.956 (held10 rise) | 0.577 (held9 rise) | 0.794 (held9 fall) |  |
| tt_025C_1v80 | g5 | coupled | 3.588 (held10 rise) | 7.009 (held4 fall) | 0.589 (held9 rise) | 0.971 (held1 fall) |  |
| tt_025C_1v20 | hd | single | 1.678 (held10 fall) | 1.692 (held10 fall) | 0.305 (held9 fall) | 0.435 (held9 fall) |  |
| tt_025C_1v20 | hd | coupled | 1.905 (held10 fall) | 3.363 (held10 fall) | 0.319 (held9 fall) | 0.768 (held1 fall) |  |
| tt_025C_1v20 | std | single | 1.677 (held10 fall) | 1.713 (held10 fall) | 0.305 (held9 fall) | 0.436 (held9 fall) |  |
| tt_025C_1v20 | std | coupled | 1.966 (held10 fall) | 4.501 (held4 fall) | 0.325 (held9 fall) | 0.921 (held1 fall) |  |
| tt_025C_1v20 | lvt | single | 2.239 (held10 fall) | 3.094 (held10 fall) | 0.444 (held9 fall) | 0.677 (held9 fall) |  |
| tt_025C_1v20 | lvt | coupled | 2.492 (held10 fall) | 6.684 (held4 fall) | 0.471 (held9 fall) | 1.278 (held1 fall) |  |
| tt_025C_1v20 | lvt_hvt | single | 2.238 (held10 fall) | 3.057 (held10 fall) | 0.442 (held9 fall) | 0.684 (held9 fall) |  |
| tt_025C_1v20 | lvt_hvt | coupled | 2.356 (held10 fall) | 5.272 (held10 fall) | 0.451 (held9 fall) | 1.063 (held1 fall) |  |
| tt_025C_1v20 | g5 | single | 0.636 (held1 fall) | 0.636 (held1 fall) | 0.110 (held9 fall) | 0.078 (held9 fall) |  |
| tt_025C_1v20 | g5 | coupled | 0.735 (held10 fall) | 0.805 (held9 fall) | 0.121 (held9 fall) | 0.124 (held9 fall) |  |
| ss_125C_1v20 | hd | single | 1.743 (held10 fall) | 1.887 (held10 fall) | 0.329 (held9 fall) | 0.460 (held9 fall) |  |
| ss_125C_1v20 | hd | coupled | 2.038 (held10 fall) | 4.678 (held4 fall) | 0.355 (held9 fall) | 0.950 (held1 fall) |  |
| ss_125C_1v20 | std | single | 1.741 (held10 fall) | 1.844 (held10 fall) | 0.329 (held9 fall) | 0.449 (held9 fall) |  |
| ss_125C_1v20 | std | coupled | 1.999 (held10 fall) | 5.238 (held4 fall) | 0.347 (held9 fall) | 0.770 (held1 fall) |  |
| ss_125C_1v20 | lvt | single | 2.269 (held10 fall) | 2.860 (held10 fall) | 0.448 (held9 fall) | 0.622 (held9 fall) |  |
| ss_125C_1v20 | lvt | coupled | 2.648 (held10 fall) | 7.609 (held4 fall) | 0.489 (held9 fall) | 1.010 (held1 fall) |  |
| ss_125C_1v20 | lvt_hvt | single | 2.270 (held10 fall) | 2.905 (held10 fall) | 0.449 (held9 fall) | 0.633 (held9 fall) |  |
| ss_125C_1v20 | lvt_hvt | coupled | 2.563 (held10 fall) | 6.188 (held4 fall) | 0.480 (held9 fall) | 1.195 (held1 fall) |  |
| ss_125C_1v20 | g5 | single | 0.662 (held1 fall) | 0.675 (held1 fall) | 0.120 (held9 fall) | 0.099 (held9 fall) |  |
| ss_125C_1v20 | g5 | coupled | 0.817 (held10 fall) | 1.234 (held10 fall) | 0.122 (held9 fall) | 0.185 (held9 fall) |  |
| ff_n40C_1v80 | hd | single | 2.843 (held10 fall) | 4.834 (held10 fall) | 0.576 (held9 fall) | 0.922 (held1 fall) |  |
| ff_n40C_1v80 | hd | coupled | 3.019 (held10 fall) | 10.673 (held4 fall) | 0.639 (held9 fall) | 1.566 (held1 fall) |  |
| ff_n40C_1v80 | std | single | 2.852 (held10 fall) | 4.836 (held10 fall) | 0.577 (held9 fall) | 0.924 (held1 fall) |  |
| ff_n40C_1v80 | std | coupled | 3.094 (held10 fall) | 11.778 (held4 fall) | 0.646 (held9 fall) | 1.539 (held3 fall) |  |
| ff_n40C_1v80 | lvt | single | 3.273 (held10 fall) | 5.654 (held10 fall) | 0.649 (held9 fall) | 0.993 (held1 fall) |  |
| ff_n40C_1v80 | lvt | coupled | 3.533 (held10 fall) | 12.925 (held4 fall) | 0.731 (held9 fall) | 1.703 (held3 fall) |  |
| ff_n40C_1v80 | lvt_hvt | single | 3.261 (held10 fall) | 5.644 (held10 fall) | 0.647 (held9 fall) | 0.991 (held1 fall) |  |
| ff_n40C_1v80 | lvt_hvt | coupled | 3.424 (held10 fall) | 11.582 (held4 fall) | 0.723 (held9 fall) | 1.664 (held1 fall) |  |
| ff_n40C_1v80 | g5 | single | 2.840 (held10 rise) | 3.576 (held10 rise) | 0.521 (held9 rise) | 0.741 (held9 fall) |  |
| ff_n40C_1v80 | g5 | coupled | 2.720 (held10 rise) | 6.587 (held4 fall) | 0.539 (held9 rise) | 0.938 (held1 fall) |  |

- delay_error_pct 0.7598 (max 5) at held9 (-0.1601, -0.0956, -0.1710), lvt, coupled line, fall, tt_025C_1v80, 225.77 ps against 224.07 ps direct, passes; order 1 3.94 % at held10 (+0.1844, +0.0574, -0.0694), lvt, coupled line, fall, tt_025C_1v80
- slew_error_pct 1.703 (max 5) at held3 (+0.0793, +0.0877, -0.0504), lvt, coupled line, fall, ff_n40C_1v80, 246.09 ps against 250.35 ps direct, passes; order 1 13.01 % at held4 (+0.1446, +0.1242, +0.0954), lvt_hvt, coupled line, fall, tt_025C_1v80

## Transient

Each far-end edge runs in a transient of its own, from a settled operating point. Its largest step is 1/50 of the edge's least hand estimate over the points and lines, or 1/20 of the input ramp where that is less, and its window after the input's ramp is 3 of the edge's greatest estimates. Each deck runs its nominal point again at 1/10 of the step and 2 times the windows. The greatest change of a far-end delay or slew is 0.02269 % (`step_error_pct`, the fall slew of lvt_hvt on the coupled line at ss_125C_1v20, 529.53 ps against 529.65 ps; max 0.05 %), so the check passes. The column estimate / delay gives the least of the nominal point's hand estimates over their measured delays.

| corner | driver | step fall (ps) | step rise (ps) | stop fall (ns) | stop rise (ns) | estimate / delay | step error (%) | deck (s) | from cache |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hd | 2.8544 | 5.0565 | 1.513 | 2.212 | 0.882 | 0.0090 | 21.4 | no |
| tt_025C_1v80 | std | 2.8544 | 3.9762 | 1.513 | 1.843 | 0.874 | 0.0044 | 21.2 | no |
| tt_025C_1v80 | lvt | 2.5894 | 3.9762 | 1.437 | 1.843 | 0.873 | 0.0078 | 22.9 | no |
| tt_025C_1v80 | lvt_hvt | 2.5894 | 5.0565 | 1.437 | 2.212 | 0.882 | 0.0069 | 21.2 | no |
| tt_025C_1v80 | g5 | 3.5337 | 3.3190 | 1.702 | 1.641 | 0.903 | 0.0083 | 14.3 | no |
| tt_025C_1v20 | hd | 4.7239 | 8.3333 | 2.099 | 5.607 | 0.878 | 0.0180 | 23.4 | no |
| tt_025C_1v20 | std | 4.7239 | 8.1931 | 2.099 | 3.287 | 0.852 | 0.0196 | 23.6 | no |
| tt_025C_1v20 | lvt | 3.6120 | 8.1931 | 1.729 | 3.287 | 0.853 | 0.0224 | 23.0 | no |
| tt_025C_1v20 | lvt_hvt | 3.6120 | 8.3333 | 1.729 | 5.607 | 0.879 | 0.0155 | 28.2 | no |
| tt_025C_1v20 | g5 | 8.3333 | 8.3333 | 5.718 | 16.023 | 0.875 | 0.0175 | 27.5 | no |
| ss_125C_1v20 | hd | 6.2588 | 8.3333 | 2.671 | 5.151 | 0.919 | 0.0169 | 24.8 | no |
| ss_125C_1v20 | std | 6.2588 | 7.7783 | 2.671 | 3.190 | 0.908 | 0.0152 | 20.5 | no |
| ss_125C_1v20 | lvt | 5.0347 | 7.7783 | 2.252 | 3.190 | 0.910 | 0.0162 | 20.5 | no |
| ss_125C_1v20 | lvt_hvt | 5.0347 | 8.3333 | 2.252 | 5.151 | 0.921 | 0.0227 | 24.4 | no |
| ss_125C_1v20 | g5 | 8.3333 | 8.3333 | 6.884 | 11.653 | 0.885 | 0.0173 | 20.9 | no |
| ff_n40C_1v80 | hd | 2.1890 | 4.7568 | 1.246 | 2.078 | 0.849 | 0.0102 | 20.7 | no |
| ff_n40C_1v80 | std | 2.1890 | 3.7697 | 1.246 | 1.740 | 0.847 | 0.0093 | 20.3 | no |
| ff_n40C_1v80 | lvt | 2.0212 | 3.7697 | 1.198 | 1.740 | 0.846 | 0.0091 | 21.6 | no |
| ff_n40C_1v80 | lvt_hvt | 2.0212 | 4.7568 | 1.198 | 2.078 | 0.852 | 0.0110 | 20.3 | no |
| ff_n40C_1v80 | g5 | 2.9976 | 2.7918 | 1.472 | 1.414 | 0.883 | 0.0156 | 12.8 | no |

## Checks

The line alone (1856.43 ohm, 109.643 fF, 20 sections), driven by an ideal step, reaches 50 % at its far end in 77.0887 ps, against 0.3787 R C = 77.0823 ps. `hand_error_pct` is 0.008269 % (max 1), so the check passes. The window ends at 4 hand values, and a far end that never reaches 50 % counts as 100 %.

Each driver's on-current at Vgs = Vds = its supply, as the driver writer draws it, against the sum of bare devices of its fingers written from the configured sizes. `on_current_error_pct` is 0 % (max 1), at hd n at tt_025C_1v80, so the check passes.


## Time

The run above took 245.4 s with an empty cache and 13.1 s again with the full one (5.34 % of the cold run), each with two workers on cores 4,5. That is the work of the drive, line and current benches over the four corners, except that in a sign-off run the drive bench also runs the current deck of its corner when the current bench has not cached it yet.

Made by `suvira drive-speed --stack build/stack --fit build/fit --wire met2:1500um --out build/drive_report/speed --config suvira.toml` at commit 1263c9065b68, uncached. Each deck's time is the least of 3 ngspice sessions, and every point runs the single and the coupled line at once. The time per point is the difference of the two decks without the step check over 40 points, and the rest of the one-point deck is the model load and set-up. The step check's rerun of the nominal point at a tenth of the step and twice the windows is the third deck's time over the first's.

| driver | corner | deck of 1 point (s) | deck of 41 points (s) | 1 point and step check (s) | per point (s) | model load and set-up (s) | step check (s) |
|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 7.50 | 18.21 | 11.42 | 0.268 | 7.23 | 3.92 |

This file was written by scripts/report_drive from build/drive_report/cold/report.md, the two run times and build/drive_report/speed/speed.md.
