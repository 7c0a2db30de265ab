# suvira fit report

Made by `suvira fit build/stack --out build/fit` with configuration `suvira.toml` at commit cd705454fb46, from the stack folder `build/stack` (made by `suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack --workers 2` at commit 8423042891db, held-out seed 11). Box dw -20%..+20%, dtm -20%..+20%, dtox -20%..+20%; sigma 4% per parameter (from [samples] of the configuration). 76 models of 40 structures were fitted, written and judged in 2.74 s.

## Worst held-out deviation

| order | layer | state | quantity | worst % | structure | point | (dw, dtm, dtox) | model | direct |
|---|---|---|---|---|---|---|---|---|---|
| 1 | li1 | kept | C | 0.795 | li1_bus | held_out 9 | (-0.160, -0.096, -0.171) | 128.85 | 129.88 |
| 1 | li1 | kept | Cg | 1.481 | li1_pair_w2_s4 | held_out 11 | (+0.003, +0.152, +0.195) | 64.029 | 64.992 |
| 1 | li1 | kept | Cp | 6.937 | li1_pair_w2_s1 | held_out 9 | (-0.160, -0.096, -0.171) | 66.484 | 71.44 |
| 1 | li1 | kept | R | 8.086 | li1_single_w4 | held_out 4 | (+0.145, +0.124, +0.095) | 13.159 | 14.317 |
| 1 | met1 | kept | C | 0.619 | met1_bus | held_out 9 | (-0.160, -0.096, -0.171) | 181.65 | 182.78 |
| 1 | met1 | kept | Cg | 1.037 | met1_pair_w2_s4 | held_out 11 | (+0.003, +0.152, +0.195) | 56.678 | 57.272 |
| 1 | met1 | kept | Cp | 2.746 | met1_pair_w2_s1 | held_out 9 | (-0.160, -0.096, -0.171) | 99.981 | 102.8 |
| 1 | met1 | kept | R | 13.585 | met1_single_w1 | held_out 4 | (+0.145, +0.124, +0.095) | 0.79255 | 0.91714 |
| 1 | met2 | kept | C | 0.414 | met2_bus | held_out 9 | (-0.160, -0.096, -0.171) | 148.78 | 149.4 |
| 1 | met2 | kept | Cg | 0.908 | met2_pair_w2_s4 | held_out 11 | (+0.003, +0.152, +0.195) | 48.337 | 48.78 |
| 1 | met2 | kept | Cp | 2.900 | met2_pair_w2_s1 | held_out 9 | (-0.160, -0.096, -0.171) | 100.3 | 103.29 |
| 1 | met2 | kept | R | 13.585 | met2_single_w1 | held_out 4 | (+0.145, +0.124, +0.095) | 0.79255 | 0.91714 |
| 1 | met3 | left out (stack) | C | 0.773 | met3_bus | held_out 9 | (-0.160, -0.096, -0.171) | 191.31 | 192.8 |
| 1 | met3 | left out (stack) | Cg | 1.101 | met3_pair_w2_s4 | held_out 11 | (+0.003, +0.152, +0.195) | 53.537 | 54.133 |
| 1 | met3 | left out (stack) | Cp | 3.010 | met3_pair_w2_s1 | held_out 9 | (-0.160, -0.096, -0.171) | 100.55 | 103.67 |
| 1 | met3 | left out (stack) | R | 9.398 | met3_single_w1 | held_out 4 | (+0.145, +0.124, +0.095) | 0.11898 | 0.13132 |
| 2 | li1 | kept | C | 0.094 | li1_bus | held_out 1 | (-0.068, -0.172, +0.136) | 129.21 | 129.33 |
| 2 | li1 | kept | Cg | 0.191 | li1_single_w4 | held_out 10 | (+0.184, +0.057, -0.069) | 123.05 | 122.82 |
| 2 | li1 | kept | Cp | 0.938 | li1_pair_w2_s1 | held_out 1 | (-0.068, -0.172, +0.136) | 78.876 | 79.623 |
| 2 | li1 | kept | R | 0.931 | li1_single_w4 | held_out 3 | (+0.079, +0.088, -0.050) | 15.526 | 15.672 |
| 2 | met1 | kept | C | 0.077 | met1_bus | held_out 1 | (-0.068, -0.172, +0.136) | 179.17 | 179.31 |
| 2 | met1 | kept | Cg | 0.136 | met1_single_w4 | held_out 10 | (+0.184, +0.057, -0.069) | 111.09 | 110.93 |
| 2 | met1 | kept | Cp | 0.341 | met1_pair_w2_s1 | held_out 1 | (-0.068, -0.172, +0.136) | 107.12 | 107.49 |
| 2 | met1 | kept | R | 1.764 | met1_single_w1 | held_out 3 | (+0.079, +0.088, -0.050) | 1.0071 | 1.0252 |
| 2 | met2 | kept | C | 0.051 | met2_bus | held_out 8 | (+0.122, -0.120, -0.141) | 160.96 | 160.88 |
| 2 | met2 | kept | Cg | 0.118 | met2_single_w4 | held_out 10 | (+0.184, +0.057, -0.069) | 95.422 | 95.309 |
| 2 | met2 | kept | Cp | 0.315 | met2_pair_w2_s1 | held_out 1 | (-0.068, -0.172, +0.136) | 107.03 | 107.37 |
| 2 | met2 | kept | R | 1.764 | met2_single_w1 | held_out 3 | (+0.079, +0.088, -0.050) | 1.0071 | 1.0252 |
| 2 | met3 | left out (stack) | C | 0.053 | met3_bus | held_out 1 | (-0.068, -0.172, +0.136) | 188.98 | 189.08 |
| 2 | met3 | left out (stack) | Cg | 0.137 | met3_single_w4 | held_out 10 | (+0.184, +0.057, -0.069) | 106.26 | 106.11 |
| 2 | met3 | left out (stack) | Cp | 0.312 | met3_pair_w2_s1 | held_out 1 | (-0.068, -0.172, +0.136) | 107.95 | 108.29 |
| 2 | met3 | left out (stack) | R | 1.115 | met3_single_w1 | held_out 3 | (+0.079, +0.088, -0.050) | 0.14301 | 0.14462 |

Order 1, worst over the kept layers: 13.585 % on met1 R of met1_single_w1 at held_out 4 (+0.145, +0.124, +0.095) (shown, gates nothing).
Order 2, worst over the kept layers: 1.764 % on met1 R of met1_single_w1 at held_out 3 (+0.079, +0.088, -0.050) (row fit_heldout_order2). The bound is 5 %, the specification's bound for points that the fit never saw.

## Left-out records of the fit gate

No layer is left out by the fit gate.

## Coefficients of order 1, kept layers

| structure | Q | Q0 | unit | dQ_w | dQ_tm | dQ_tox |
|---|---|---|---|---|---|---|
| li1_single_w1 | R | 68.449 | ohm/um | -0.96628 | -1.06541 | -0.00000 |
| li1_single_w1 | Cg | 81.663 | aF/um | +0.15443 | +0.17326 | -0.31860 |
| li1_single_w2 | R | 35.854 | ohm/um | -1.01569 | -1.06781 | -0.00000 |
| li1_single_w2 | Cg | 92.885 | aF/um | +0.22803 | +0.14016 | -0.36188 |
| li1_single_w4 | R | 18.364 | ohm/um | -1.04240 | -1.06915 | +0.00000 |
| li1_single_w4 | Cg | 111.88 | aF/um | +0.32498 | +0.10610 | -0.42995 |
| li1_pair_w1_s1 | Cg | 51.14 | aF/um | +0.10779 | +0.12255 | -0.39569 |
| li1_pair_w1_s1 | Cp | 85.203 | aF/um | +0.71388 | +0.50079 | +0.09769 |
| li1_pair_w1_s2 | Cg | 54.974 | aF/um | +0.10986 | +0.11686 | -0.41964 |
| li1_pair_w1_s2 | Cp | 54.453 | aF/um | +0.48687 | +0.47396 | +0.16650 |
| li1_pair_w1_s4 | Cg | 60.884 | aF/um | +0.11774 | +0.11888 | -0.44583 |
| li1_pair_w1_s4 | Cp | 32.001 | aF/um | +0.37100 | +0.45223 | +0.30226 |
| li1_pair_w2_s1 | Cg | 60.138 | aF/um | +0.15840 | +0.09673 | -0.45602 |
| li1_pair_w2_s1 | Cp | 92.166 | aF/um | +1.34167 | +0.47271 | +0.10942 |
| li1_pair_w2_s2 | Cg | 63.795 | aF/um | +0.16166 | +0.09290 | -0.47525 |
| li1_pair_w2_s2 | Cp | 60.106 | aF/um | +0.83273 | +0.42664 | +0.17659 |
| li1_pair_w2_s4 | Cg | 69.738 | aF/um | +0.17261 | +0.09389 | -0.49607 |
| li1_pair_w2_s4 | Cp | 36.122 | aF/um | +0.59445 | +0.39569 | +0.30254 |
| li1_bus | C | 142.95 | aF/um | +0.42641 | +0.38206 | -0.03585 |
| met1_single_w1 | R | 1.2376 | ohm/um | -1.54325 | -1.09949 | +0.00000 |
| met1_single_w1 | Cg | 82.945 | aF/um | +0.10769 | +0.25649 | -0.29622 |
| met1_single_w2 | R | 0.51867 | ohm/um | -1.26225 | -1.08130 | +0.00000 |
| met1_single_w2 | Cg | 90.588 | aF/um | +0.15543 | +0.21826 | -0.32489 |
| met1_single_w4 | R | 0.23992 | ohm/um | -1.15824 | -1.07531 | -0.00000 |
| met1_single_w4 | Cg | 102.9 | aF/um | +0.22415 | +0.17651 | -0.36962 |
| met1_pair_w1_s1 | Cg | 48.164 | aF/um | +0.08044 | +0.19759 | -0.34529 |
| met1_pair_w1_s1 | Cp | 117.26 | aF/um | +0.47554 | +0.67415 | +0.05903 |
| met1_pair_w1_s2 | Cg | 50.622 | aF/um | +0.07894 | +0.18491 | -0.36170 |
| met1_pair_w1_s2 | Cp | 86.259 | aF/um | +0.37199 | +0.67119 | +0.08670 |
| met1_pair_w1_s4 | Cg | 54.757 | aF/um | +0.07913 | +0.17381 | -0.38672 |
| met1_pair_w1_s4 | Cp | 57.224 | aF/um | +0.29108 | +0.66274 | +0.14648 |
| met1_pair_w2_s1 | Cg | 53.99 | aF/um | +0.11427 | +0.16404 | -0.38670 |
| met1_pair_w2_s1 | Cp | 125.92 | aF/um | +0.84407 | +0.62639 | +0.06425 |
| met1_pair_w2_s2 | Cg | 56.279 | aF/um | +0.11319 | +0.15543 | -0.40123 |
| met1_pair_w2_s2 | Cp | 93.439 | aF/um | +0.62840 | +0.61373 | +0.09221 |
| met1_pair_w2_s4 | Cg | 60.297 | aF/um | +0.11402 | +0.14662 | -0.42416 |
| met1_pair_w2_s4 | Cp | 62.673 | aF/um | +0.46536 | +0.59690 | +0.15151 |
| met1_bus | C | 206.32 | aF/um | +0.39060 | +0.61940 | -0.01252 |
| met2_single_w1 | R | 1.2376 | ohm/um | -1.54325 | -1.09949 | +0.00000 |
| met2_single_w1 | Cg | 73.145 | aF/um | +0.09861 | +0.23658 | -0.28740 |
| met2_single_w2 | R | 0.51867 | ohm/um | -1.26225 | -1.08130 | +0.00000 |
| met2_single_w2 | Cg | 79.279 | aF/um | +0.14140 | +0.20080 | -0.31243 |
| met2_single_w4 | R | 0.23992 | ohm/um | -1.15824 | -1.07531 | -0.00000 |
| met2_single_w4 | Cg | 88.967 | aF/um | +0.20109 | +0.16193 | -0.35025 |
| met2_pair_w1_s1 | Cg | 41.914 | aF/um | +0.07267 | +0.18143 | -0.32988 |
| met2_pair_w1_s1 | Cp | 117.19 | aF/um | +0.48123 | +0.67143 | +0.04572 |
| met2_pair_w1_s2 | Cg | 43.839 | aF/um | +0.07088 | +0.16948 | -0.34365 |
| met2_pair_w1_s2 | Cp | 86.251 | aF/um | +0.37082 | +0.66038 | +0.06658 |
| met2_pair_w1_s4 | Cg | 47.034 | aF/um | +0.07033 | +0.15884 | -0.36491 |
| met2_pair_w1_s4 | Cp | 58.066 | aF/um | +0.28581 | +0.63837 | +0.11161 |
| met2_pair_w2_s1 | Cg | 46.446 | aF/um | +0.10193 | +0.15036 | -0.36448 |
| met2_pair_w2_s1 | Cp | 126.1 | aF/um | +0.85590 | +0.62336 | +0.04694 |
| met2_pair_w2_s2 | Cg | 48.195 | aF/um | +0.10044 | +0.14239 | -0.37655 |
| met2_pair_w2_s2 | Cp | 93.746 | aF/um | +0.62626 | +0.60182 | +0.06753 |
| met2_pair_w2_s4 | Cg | 51.231 | aF/um | +0.10032 | +0.13420 | -0.39623 |
| met2_pair_w2_s4 | Cp | 63.895 | aF/um | +0.45557 | +0.57134 | +0.11202 |
| met2_bus | C | 165.88 | aF/um | +0.31759 | +0.58573 | -0.02178 |

## The paper's cases

These compare with Bi, van der Meijs and Schilders, *Effects of Manufacturing Variability on Integrated Passive Components*, and gate nothing.

### R of each single wire at dtm -20 %

The tangent column is the first-order deviation of the tangent expansion R0 (1 - dtm) from the direct R, since R/R0 is 1/(1 + dtm) (4.0 % in closed form). The paper gives 3.93 % (section IV-D). The least-squares column is the order-1 model's residual there, which is a fit point, because -20 % is a level of the fit set.

| wire | state | R0 ohm/um | R direct ohm/um | tangent % | paper % | least-squares order 1 % (fit point) |
|---|---|---|---|---|---|---|
| li1_single_w1 | kept | 68.449 | 85.561 | 4.000 | 3.93 | 2.954 |
| li1_single_w2 | kept | 35.854 | 44.818 | 4.000 | 3.93 | 2.915 |
| li1_single_w4 | kept | 18.364 | 22.956 | 4.000 | 3.93 | 2.894 |
| met1_single_w1 | kept | 1.2376 | 1.547 | 4.000 | 3.93 | 2.409 |
| met1_single_w2 | kept | 0.51867 | 0.64834 | 4.000 | 3.93 | 2.699 |
| met1_single_w4 | kept | 0.23992 | 0.2999 | 4.000 | 3.93 | 2.795 |
| met2_single_w1 | kept | 1.2376 | 1.547 | 4.000 | 3.93 | 2.409 |
| met2_single_w2 | kept | 0.51867 | 0.64834 | 4.000 | 3.93 | 2.699 |
| met2_single_w4 | kept | 0.23992 | 0.2999 | 4.000 | 3.93 | 2.795 |
| met3_single_w1 | left out | 0.17091 | 0.21364 | 4.000 | 3.93 | 2.778 |
| met3_single_w2 | left out | 0.081739 | 0.10217 | 4.000 | 3.93 | 2.827 |
| met3_single_w4 | left out | 0.04 | 0.05 | 4.000 | 3.93 | 2.850 |

### Every quantity at -10 % in all three parameters

Worst deviation over the structures of each kept layer and quantity. The paper's Table I gives 6.14 % (zeroth order) and 2.75 % (first order), for an inductance at 30 GHz, not for a wire's R or C.

| layer | quantity | order 0 % | order 1 % | order 2 % |
|---|---|---|---|---|
| li1 | C | 7.941 (li1_bus) | 0.398 (li1_bus) | 0.041 (li1_bus) |
| li1 | Cg | 2.304 (li1_pair_w2_s4) | 0.083 (li1_pair_w2_s1) | 0.068 (li1_pair_w2_s2) |
| li1 | Cp | 19.453 (li1_pair_w2_s1) | 3.527 (li1_pair_w2_s1) | 0.912 (li1_pair_w2_s1) |
| li1 | R | 18.780 (li1_single_w4) | 1.630 (li1_single_w4) | 0.903 (li1_single_w4) |
| met1 | C | 10.740 (met1_bus) | 0.306 (met1_bus) | 0.018 (met1_bus) |
| met1 | Cg | 1.645 (met1_pair_w2_s4) | 0.102 (met1_single_w1) | 0.054 (met1_pair_w2_s4) |
| met1 | Cp | 16.460 (met1_pair_w2_s1) | 1.414 (met1_pair_w2_s1) | 0.237 (met1_pair_w2_s1) |
| met1 | R | 22.475 (met1_single_w1) | 1.988 (met1_single_w1) | 1.697 (met1_single_w1) |
| met2 | C | 9.446 (met2_bus) | 0.202 (met2_bus) | 0.017 (met2_bus) |
| met2 | Cg | 1.622 (met2_pair_w2_s4) | 0.097 (met2_single_w1) | 0.049 (met2_pair_w2_s4) |
| met2 | Cp | 16.255 (met2_pair_w2_s1) | 1.488 (met2_pair_w2_s1) | 0.249 (met2_pair_w2_s1) |
| met2 | R | 22.475 (met2_single_w1) | 1.988 (met2_single_w1) | 1.697 (met2_single_w1) |

The whole command took 3.58 s of wall time on core 4 (taskset -c 4), Python start and imports included.

This file was written by scripts/report_fit from build/fit/summary.md.
