# Wire-load step

Made by `suvira wlm designs --stack build/stack --fit build/fit --out build/wlm_report/run` with configuration `suvira.toml` at commit b60c00c29e83, in 20 s, from the stack made by `suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack` at commit a3b5b40c4814 and the fit made by `suvira fit build/stack --out build/fit --stack-key 6b9755ad80c9921e84edfb2ad4b092d265a8b4018239189e7e2d63c10a9aa2ed` at commit a3b5b40c4814.

## Designs

Each design is mapped by Yosys, placed, repaired and routed globally on met1 and met2 by OpenROAD. A net's length on a layer is the sum of its routed segments there, and the sums over every net, clock nets included, are held to the router's own per-layer totals.

| design | cells | nets | clock nets | met1 (um) | met2 (um) | router met1 (um) | router met2 (um) | sum error (%) |
|---|---|---|---|---|---|---|---|---|
| alu8 | 217 | 238 | 1 | 2663.4 | 2159.7 | 2663.4 | 2159.7 | 0.0000 |
| counter16 | 130 | 151 | 1 | 1442.1 | 1311.0 | 1442.1 | 1311.0 | 0.0000 |

## Fanout table

`fanout_length` at fanout f is the median routed length of the signal nets with f sinks over both designs, for every fanout with at least 3 nets. The 2 clock nets are left out, because no clock tree is built. `slope` is the least-squares slope through the tabulated points, 8.8028 um per fanout (intercept -7.5439 um), and extends the table past fanout 16.

| fanout | nets of alu8 | nets of counter16 | nets | median length (um) |
|---|---|---|---|---|
| 1 | 131 | 99 | 230 | 6.900 |
| 2 | 61 | 13 | 74 | 13.800 |
| 3 | 11 | 13 | 24 | 13.800 |
| 4 | 5 | 3 | 8 | 20.700 |
| 5 | 6 | 2 | 8 | 27.600 |
| 6 | 2 | 10 | 12 | 48.300 |
| 7 | 4 | 3 | 7 | 48.300 |
| 8 | 8 | 2 | 10 | 79.350 |
| 16 | 0 | 3 | 3 | 131.100 |

Fanouts with too few nets: 9 (2), 11 (1), 12 (1), 13 (1), 18 (1), 23 (1), 27 (2), 29 (2).

The signal nets' routed length is met1 54.40 %, met2 45.60 %, and the group's R and C are the layers' values weighted by these shares.

## Corners

A layer's C is its bus total (Cg + 2 Cp of the middle wire) and its R the minimum single's, from the fit's order-2 models. `typical` is nominal. `cworst` and `cbest` are the vertices of the box of three sigma with the greatest and least group C, and `rcworst` and `rcbest` those of R C, picked by the drive step's worst-corner picker. R carries each layer's tc1 and tc2 about the kit's 30 C.

| corner | vertex | temperature (C) | met1 R (ohm/um) | met2 R (ohm/um) | met1 C (aF/um) | met2 C (aF/um) | group R (ohm/um) | group C (aF/um) | Liberty file |
|---|---|---|---|---|---|---|---|---|---|
| typical | nominal | 25 | 1.21796 | 1.21804 | 206.34 | 165.905 | 1.21799 | 187.901 | suvira_wlm_typical_025C.lib |
| typical | nominal | 125 | 1.61484 | 1.60115 | 206.34 | 165.905 | 1.6086 | 187.901 | suvira_wlm_typical_125C.lib |
| typical | nominal | -40 | 0.964089 | 0.959362 | 206.34 | 165.905 | 0.961933 | 187.901 | suvira_wlm_typical_n40C.lib |
| cworst | w+ tm+ tox- | 25 | 0.915132 | 0.915192 | 232.724 | 184.939 | 0.915159 | 210.934 | suvira_wlm_cworst_025C.lib |
| cworst | w+ tm+ tox- | 125 | 1.21334 | 1.20305 | 232.724 | 184.939 | 1.20865 | 210.934 | suvira_wlm_cworst_125C.lib |
| cworst | w+ tm+ tox- | -40 | 0.724384 | 0.720832 | 232.724 | 184.939 | 0.722764 | 210.934 | suvira_wlm_cworst_n40C.lib |
| cbest | w- tm- tox+ | 25 | 1.68763 | 1.68774 | 181.71 | 147.861 | 1.68768 | 166.274 | suvira_wlm_cbest_025C.lib |
| cbest | w- tm- tox+ | 125 | 2.23757 | 2.21859 | 181.71 | 147.861 | 2.22891 | 166.274 | suvira_wlm_cbest_125C.lib |
| cbest | w- tm- tox+ | -40 | 1.33586 | 1.32931 | 181.71 | 147.861 | 1.33288 | 166.274 | suvira_wlm_cbest_n40C.lib |
| rcworst | w- tm- tox- | 25 | 1.68763 | 1.68774 | 182.319 | 148.698 | 1.68768 | 166.987 | suvira_wlm_rcworst_025C.lib |
| rcworst | w- tm- tox- | 125 | 2.23757 | 2.21859 | 182.319 | 148.698 | 2.22891 | 166.987 | suvira_wlm_rcworst_125C.lib |
| rcworst | w- tm- tox- | -40 | 1.33586 | 1.32931 | 182.319 | 148.698 | 1.33288 | 166.987 | suvira_wlm_rcworst_n40C.lib |
| rcbest | w+ tm+ tox+ | 25 | 0.915132 | 0.915192 | 232.122 | 184.074 | 0.915159 | 210.212 | suvira_wlm_rcbest_025C.lib |
| rcbest | w+ tm+ tox+ | 125 | 1.21334 | 1.20305 | 232.122 | 184.074 | 1.20865 | 210.212 | suvira_wlm_rcbest_125C.lib |
| rcbest | w+ tm+ tox+ | -40 | 0.724384 | 0.720832 | 232.122 | 184.074 | 0.722764 | 210.212 | suvira_wlm_rcbest_n40C.lib |

## Read checks

OpenSTA read every Liberty file with the kit's Liberty and a mapped design, and OpenROAD read every Tcl file after the technology LEF. They printed 0 errors and warnings (`read_messages`). The greatest difference of a value read back from the one written is 4.74e-05 % (`readback_error_pct`, wire capacitance of rst_n (fanout 29) of suvira_wlm_rcworst_025C.lib). OpenSTA prints no wire-load resistance, so the group's R is read back with liberty-parser, which is not the timer's own reading.

The worst per-layer length sum is 0.0000 % from the router's total (`length_sum_error_pct`, counter16, met1).

The run took 20.6 s on cores 4,5.

This file was written by scripts/report_wlm from build/wlm_report/run/report.md.
