# suvira fit report

Made by `suvira fit build/stack --out build/fit` with configuration `suvira.toml` at commit 5fe6b92a2ad1, from the stack folder `build/stack` (made by `suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack` at commit b68a5d1037b2, held-out seed 11). The stack was made at commit b68a5d1037b2 and this fit at commit 5fe6b92a2ad1. The commits differ, so the stack's samples may come from other code than this fit's. Box dw -20%..+20%, dtm -20%..+20%, dtox -20%..+20%; sigma 4% per parameter (from [samples] of the configuration). 76 models of 40 structures were fitted, written and judged in 3.86 s.

## Worst held-out deviation

| order | layer | state | quantity | worst % | structure | point | (dw, dtm, dtox) | model | direct |
|---|---|---|---|---|---|---|---|---|---|
| 1 | li1 | kept | C | 0.779 | li1_bus | held_out 9 | (-0.160, -0.096, -0.171) | 128.79 | 129.8 |
| 1 | li1 | kept | Cg | 1.475 | li1_pair_w2_s4 | held_out 11 | (+0.003, +0.152, +0.195) | 64.018 | 64.977 |
| 1 | li1 | kept | Cp | 6.995 | li1_pair_w2_s1 | held_out 9 | (-0.160, -0.096, -0.171) | 66.412 | 71.407 |
| 1 | li1 | kept | R | 8.086 | li1_single_w4 | held_out 4 | (+0.145, +0.124, +0.095) | 13.159 | 14.317 |
| 1 | met1 | kept | C | 0.643 | met1_bus | held_out 9 | (-0.160, -0.096, -0.171) | 181.48 | 182.65 |
| 1 | met1 | kept | Cg | 1.032 | met1_pair_w2_s4 | held_out 11 | (+0.003, +0.152, +0.195) | 56.68 | 57.271 |
| 1 | met1 | kept | Cp | 2.731 | met1_pair_w2_s1 | held_out 9 | (-0.160, -0.096, -0.171) | 99.985 | 102.79 |
| 1 | met1 | kept | R | 13.585 | met1_single_w1 | held_out 4 | (+0.145, +0.124, +0.095) | 0.79255 | 0.91714 |
| 1 | met2 | kept | C | 0.422 | met2_bus | held_out 9 | (-0.160, -0.096, -0.171) | 148.67 | 149.3 |
| 1 | met2 | kept | Cg | 0.904 | met2_pair_w2_s4 | held_out 11 | (+0.003, +0.152, +0.195) | 48.349 | 48.79 |
| 1 | met2 | kept | Cp | 2.884 | met2_pair_w2_s1 | held_out 9 | (-0.160, -0.096, -0.171) | 100.29 | 103.27 |
| 1 | met2 | kept | R | 13.585 | met2_single_w1 | held_out 4 | (+0.145, +0.124, +0.095) | 0.79255 | 0.91714 |
| 1 | met3 | left out (stack) | C | 0.765 | met3_bus | held_out 9 | (-0.160, -0.096, -0.171) | 191.26 | 192.73 |
| 1 | met3 | left out (stack) | Cg | 1.093 | met3_pair_w2_s4 | held_out 11 | (+0.003, +0.152, +0.195) | 53.549 | 54.141 |
| 1 | met3 | left out (stack) | Cp | 2.978 | met3_pair_w2_s1 | held_out 9 | (-0.160, -0.096, -0.171) | 100.56 | 103.65 |
| 1 | met3 | left out (stack) | R | 9.398 | met3_single_w1 | held_out 4 | (+0.145, +0.124, +0.095) | 0.11898 | 0.13132 |
| 2 | li1 | kept | C | 0.069 | li1_bus | held_out 1 | (-0.068, -0.172, +0.136) | 129.1 | 129.19 |
| 2 | li1 | kept | Cg | 0.190 | li1_single_w4 | held_out 10 | (+0.184, +0.057, -0.069) | 123.01 | 122.78 |
| 2 | li1 | kept | Cp | 0.925 | li1_pair_w2_s1 | held_out 1 | (-0.068, -0.172, +0.136) | 78.764 | 79.499 |
| 2 | li1 | kept | R | 0.933 | li1_single_w4 | held_out 3 | (+0.079, +0.088, -0.050) | 15.525 | 15.672 |
| 2 | met1 | kept | C | 0.049 | met1_bus | held_out 1 | (-0.068, -0.172, +0.136) | 178.96 | 179.05 |
| 2 | met1 | kept | Cg | 0.134 | met1_single_w4 | held_out 10 | (+0.184, +0.057, -0.069) | 111.07 | 110.92 |
| 2 | met1 | kept | Cp | 0.284 | met1_pair_w2_s1 | held_out 1 | (-0.068, -0.172, +0.136) | 107.06 | 107.36 |
| 2 | met1 | kept | R | 1.770 | met1_single_w1 | held_out 3 | (+0.079, +0.088, -0.050) | 1.007 | 1.0252 |
| 2 | met2 | kept | C | 0.035 | met2_bus | held_out 1 | (-0.068, -0.172, +0.136) | 145.38 | 145.44 |
| 2 | met2 | kept | Cg | 0.116 | met2_single_w4 | held_out 10 | (+0.184, +0.057, -0.069) | 95.424 | 95.314 |
| 2 | met2 | kept | Cp | 0.311 | met2_pair_w2_s1 | held_out 1 | (-0.068, -0.172, +0.136) | 106.96 | 107.3 |
| 2 | met2 | kept | R | 1.770 | met2_single_w1 | held_out 3 | (+0.079, +0.088, -0.050) | 1.007 | 1.0252 |
| 2 | met3 | left out (stack) | C | 0.056 | met3_bus | held_out 1 | (-0.068, -0.172, +0.136) | 188.81 | 188.92 |
| 2 | met3 | left out (stack) | Cg | 0.141 | met3_single_w4 | held_out 10 | (+0.184, +0.057, -0.069) | 106.27 | 106.12 |
| 2 | met3 | left out (stack) | Cp | 0.313 | met3_pair_w2_s1 | held_out 1 | (-0.068, -0.172, +0.136) | 107.87 | 108.21 |
| 2 | met3 | left out (stack) | R | 1.118 | met3_single_w1 | held_out 3 | (+0.079, +0.088, -0.050) | 0.143 | 0.14462 |

Order 1, worst over the kept layers: 13.585 % on met1 R of met1_single_w1 at held_out 4 (+0.145, +0.124, +0.095) (shown, gates nothing).
Order 2, worst over the kept layers: 1.770 % on met1 R of met1_single_w1 at held_out 3 (+0.079, +0.088, -0.050) (row fit_heldout_order2). The bound is 5 %, the specification's bound for points that the fit never saw.

## Left-out records of the fit gate

No layer is left out by the fit gate.

## Coefficients of order 1, kept layers

| structure | Q | Q0 | unit | dQ_w | dQ_tm | dQ_tox |
|---|---|---|---|---|---|---|
| li1_single_w1 | R | 68.449 | ohm/um | -0.96628 | -1.06541 | +0.00000 |
| li1_single_w1 | Cg | 81.583 | aF/um | +0.15480 | +0.17527 | -0.31820 |
| li1_single_w2 | R | 35.854 | ohm/um | -1.01569 | -1.06781 | +0.00000 |
| li1_single_w2 | Cg | 92.818 | aF/um | +0.22849 | +0.14170 | -0.36159 |
| li1_single_w4 | R | 18.364 | ohm/um | -1.04240 | -1.06915 | +0.00000 |
| li1_single_w4 | Cg | 111.83 | aF/um | +0.32528 | +0.10722 | -0.42971 |
| li1_pair_w1_s1 | Cg | 51.106 | aF/um | +0.10809 | +0.12391 | -0.39535 |
| li1_pair_w1_s1 | Cp | 85.201 | aF/um | +0.71347 | +0.50975 | +0.09781 |
| li1_pair_w1_s2 | Cg | 54.941 | aF/um | +0.11015 | +0.11820 | -0.41926 |
| li1_pair_w1_s2 | Cp | 54.458 | aF/um | +0.48710 | +0.48053 | +0.16626 |
| li1_pair_w1_s4 | Cg | 60.847 | aF/um | +0.11806 | +0.12032 | -0.44536 |
| li1_pair_w1_s4 | Cp | 32.003 | aF/um | +0.37160 | +0.45760 | +0.30169 |
| li1_pair_w2_s1 | Cg | 60.112 | aF/um | +0.15874 | +0.09776 | -0.45574 |
| li1_pair_w2_s1 | Cp | 92.166 | aF/um | +1.34119 | +0.48156 | +0.10947 |
| li1_pair_w2_s2 | Cg | 63.769 | aF/um | +0.16199 | +0.09392 | -0.47493 |
| li1_pair_w2_s2 | Cp | 60.122 | aF/um | +0.83308 | +0.43252 | +0.17623 |
| li1_pair_w2_s4 | Cg | 69.709 | aF/um | +0.17298 | +0.09498 | -0.49570 |
| li1_pair_w2_s4 | Cp | 36.136 | aF/um | +0.59505 | +0.40019 | +0.30188 |
| li1_bus | C | 142.97 | aF/um | +0.42643 | +0.38771 | -0.03581 |
| met1_single_w1 | R | 1.2376 | ohm/um | -1.54325 | -1.09949 | +0.00000 |
| met1_single_w1 | Cg | 82.865 | aF/um | +0.10863 | +0.25827 | -0.29522 |
| met1_single_w2 | R | 0.51867 | ohm/um | -1.26225 | -1.08130 | +0.00000 |
| met1_single_w2 | Cg | 90.543 | aF/um | +0.15589 | +0.21954 | -0.32405 |
| met1_single_w4 | R | 0.23992 | ohm/um | -1.15824 | -1.07531 | +0.00000 |
| met1_single_w4 | Cg | 102.88 | aF/um | +0.22445 | +0.17744 | -0.36888 |
| met1_pair_w1_s1 | Cg | 48.132 | aF/um | +0.08125 | +0.19885 | -0.34431 |
| met1_pair_w1_s1 | Cp | 117.25 | aF/um | +0.47671 | +0.68176 | +0.05927 |
| met1_pair_w1_s2 | Cg | 50.589 | aF/um | +0.07969 | +0.18610 | -0.36069 |
| met1_pair_w1_s2 | Cp | 86.265 | aF/um | +0.37373 | +0.67738 | +0.08670 |
| met1_pair_w1_s4 | Cg | 54.723 | aF/um | +0.07985 | +0.17499 | -0.38569 |
| met1_pair_w1_s4 | Cp | 57.226 | aF/um | +0.29286 | +0.66777 | +0.14631 |
| met1_pair_w2_s1 | Cg | 53.975 | aF/um | +0.11468 | +0.16494 | -0.38587 |
| met1_pair_w2_s1 | Cp | 125.99 | aF/um | +0.84255 | +0.63312 | +0.06434 |
| met1_pair_w2_s2 | Cg | 56.263 | aF/um | +0.11357 | +0.15629 | -0.40038 |
| met1_pair_w2_s2 | Cp | 93.515 | aF/um | +0.62863 | +0.61894 | +0.09207 |
| met1_pair_w2_s4 | Cg | 60.28 | aF/um | +0.11437 | +0.14747 | -0.42330 |
| met1_pair_w2_s4 | Cp | 62.726 | aF/um | +0.46592 | +0.60090 | +0.15122 |
| met1_bus | C | 206.34 | aF/um | +0.39212 | +0.62580 | -0.01222 |
| met2_single_w1 | R | 1.2376 | ohm/um | -1.54325 | -1.09949 | +0.00000 |
| met2_single_w1 | Cg | 73.095 | aF/um | +0.09945 | +0.23824 | -0.28638 |
| met2_single_w2 | R | 0.51867 | ohm/um | -1.26225 | -1.08130 | +0.00000 |
| met2_single_w2 | Cg | 79.258 | aF/um | +0.14182 | +0.20201 | -0.31156 |
| met2_single_w4 | R | 0.23992 | ohm/um | -1.15824 | -1.07531 | +0.00000 |
| met2_single_w4 | Cg | 88.967 | aF/um | +0.20137 | +0.16282 | -0.34946 |
| met2_pair_w1_s1 | Cg | 41.897 | aF/um | +0.07339 | +0.18262 | -0.32889 |
| met2_pair_w1_s1 | Cp | 117.16 | aF/um | +0.48232 | +0.67858 | +0.04616 |
| met2_pair_w1_s2 | Cg | 43.822 | aF/um | +0.07155 | +0.17060 | -0.34264 |
| met2_pair_w1_s2 | Cp | 86.25 | aF/um | +0.37245 | +0.66622 | +0.06682 |
| met2_pair_w1_s4 | Cg | 47.017 | aF/um | +0.07096 | +0.15994 | -0.36388 |
| met2_pair_w1_s4 | Cp | 58.06 | aF/um | +0.28749 | +0.64316 | +0.11169 |
| met2_pair_w2_s1 | Cg | 46.443 | aF/um | +0.10230 | +0.15122 | -0.36363 |
| met2_pair_w2_s1 | Cp | 126.15 | aF/um | +0.85444 | +0.62969 | +0.04724 |
| met2_pair_w2_s2 | Cg | 48.192 | aF/um | +0.10079 | +0.14322 | -0.37568 |
| met2_pair_w2_s2 | Cp | 93.808 | aF/um | +0.62646 | +0.60673 | +0.06760 |
| met2_pair_w2_s4 | Cg | 51.229 | aF/um | +0.10064 | +0.13500 | -0.39536 |
| met2_pair_w2_s4 | Cp | 63.938 | aF/um | +0.45614 | +0.57516 | +0.11193 |
| met2_bus | C | 165.91 | aF/um | +0.31906 | +0.59078 | -0.02138 |

## R at the box corner

R goes as 1/((1 + a dw)(1 + dtm)), with a the drawn width over the electrical width. The table gives each model's error against the direct R at dw = +20 %, dtm = +20 %, dtox = 0, a point of the fit set. For a = 1, order 1 is 17.7 % low there and order 2 within 0.9 %.

| wire | state | a | order 1 % | order 2 % |
|---|---|---|---|---|
| li1_single_w1 | kept | 0.909 | -15.808 | +0.667 |
| li1_single_w2 | kept | 0.952 | -16.671 | +0.721 |
| li1_single_w4 | kept | 0.976 | -17.151 | +0.751 |
| met1_single_w1 | kept | 1.386 | -27.742 | +1.419 |
| met1_single_w2 | kept | 1.162 | -21.431 | +1.020 |
| met1_single_w4 | kept | 1.075 | -19.332 | +0.888 |
| met2_single_w1 | kept | 1.386 | -27.742 | +1.419 |
| met2_single_w2 | kept | 1.162 | -21.431 | +1.020 |
| met2_single_w4 | kept | 1.075 | -19.332 | +0.888 |
| met3_single_w1 | left out | 1.091 | -19.706 | +0.912 |
| met3_single_w2 | left out | 1.043 | -18.619 | +0.843 |
| met3_single_w4 | left out | 1.021 | -18.127 | +0.812 |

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
| li1 | C | 8.023 (li1_bus) | 0.384 (li1_bus) | 0.024 (li1_bus) |
| li1 | Cg | 2.282 (li1_pair_w2_s4) | 0.079 (li1_pair_w2_s1) | 0.071 (li1_pair_w2_s2) |
| li1 | Cp | 19.554 (li1_pair_w2_s1) | 3.546 (li1_pair_w2_s1) | 0.905 (li1_pair_w2_s1) |
| li1 | R | 18.780 (li1_single_w4) | 1.630 (li1_single_w4) | 0.904 (li1_single_w4) |
| met1 | C | 10.784 (met1_bus) | 0.357 (met1_bus) | 0.029 (met1_bus) |
| met1 | Cg | 1.628 (met1_pair_w2_s4) | 0.090 (met1_single_w1) | 0.049 (met1_pair_w2_s4) |
| met1 | Cp | 16.515 (met1_pair_w2_s1) | 1.429 (met1_pair_w2_s1) | 0.250 (met1_pair_w2_s1) |
| met1 | R | 22.475 (met1_single_w1) | 1.988 (met1_single_w1) | 1.700 (met1_single_w1) |
| met2 | C | 9.491 (met2_bus) | 0.237 (met2_bus) | 0.017 (met2_bus) |
| met2 | Cg | 1.605 (met2_pair_w2_s4) | 0.085 (met2_single_w1) | 0.044 (met2_pair_w2_s4) |
| met2 | Cp | 16.305 (met2_pair_w2_s1) | 1.505 (met2_pair_w2_s1) | 0.265 (met2_pair_w2_s1) |
| met2 | R | 22.475 (met2_single_w1) | 1.988 (met2_single_w1) | 1.700 (met2_single_w1) |

The whole command took 4.86 s of wall time on core 4 (taskset -c 4), Python start and imports included.

This file was written by scripts/report_fit from build/fit/summary.md.
