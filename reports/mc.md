# Monte Carlo

Made by `suvira mc build/stack --fit build/fit --samples 200 --seed 7 --out build/mc` with configuration `suvira.toml` at commit 7736dda07139, from the stack `build/stack` (made by `suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack` at commit 7736dda07139) and the fit `build/fit` (made by `suvira fit build/stack --out build/fit` at commit 7736dda07139 with uncommitted changes). 200 samples of dw, dtm, dtox from independent Gaussians of sigma 4.00%, seed 7; 0 draws fell outside the fitted box and were redrawn. The order-2 polynomial was evaluated on every sample at once, and the same samples were solved directly (1809 solves, the nominal point of each structure included, 171 s on 2 workers; the whole step took 171 s).

`sigma_error` is |sigma poly - sigma direct| in the class's unit, and `mean error` is |mean poly - mean direct|; both sigmas are sample standard deviations (n - 1) over the same samples. `worst %` is the greatest |poly - direct| / direct over the samples, at the sample shown. A least-squares order-2 fit over the +-5 sigma box overstates the sigma of R, because R has cubic terms in dw and dtm, so the ratio column shows how far. The direct R is the closed form Rs / (w_e t) of the stack step, and the direct C, Cp and bus total are solver runs.

| layer | class | structure | unit | mean poly | mean direct | mean error | sigma poly | sigma direct | sigma_error | max | sigma poly / direct | worst % | sample | (dw, dtm, dtox) | state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| li1 | R | li1_single_w1 | mOhm/um | 69538 | 69479 | 58.05 | 3720.9 | 3518.8 | 202 | 685 | 1.0574 | 0.791 | 83 | (-0.0788, -0.1301, -0.0212) | passes |
| li1 | C | li1_single_w1 | aF/um | 81.503 | 81.503 | 0.0004153 | 1.2243 | 1.201 | 0.0233 | 0.1 | 1.0194 | 0.066 | 68 | (+0.0752, +0.0594, -0.0458) | passes |
| li1 | Cp | li1_pair_w1_s1 | aF/um | 84.474 | 84.484 | 0.00995 | 2.7811 | 2.743 | 0.0381 | 0.1 | 1.0139 | 0.151 | 83 | (-0.0788, -0.1301, -0.0212) | passes |
| li1 | bus | li1_bus | aF/um | 142.23 | 142.23 | 0.004175 | 3.0815 | 3.0605 | 0.02101 | 0.1 | 1.0069 | 0.044 | 83 | (-0.0788, -0.1301, -0.0212) | passes |
| met1 | R | met1_single_w1 | mOhm/um | 1267.1 | 1264.5 | 2.615 | 90.671 | 82.61 | 8.061 | 12.4 | 1.0976 | 1.668 | 83 | (-0.0788, -0.1301, -0.0212) | passes |
| met1 | C | met1_single_w1 | aF/um | 82.788 | 82.789 | 0.001334 | 1.3101 | 1.2903 | 0.01982 | 0.1 | 1.0154 | 0.058 | 68 | (+0.0752, +0.0594, -0.0458) | passes |
| met1 | Cp | met1_pair_w1_s1 | aF/um | 116.43 | 116.43 | 0.006353 | 3.5434 | 3.5264 | 0.01699 | 0.1 | 1.0048 | 0.061 | 83 | (-0.0788, -0.1301, -0.0212) | passes |
| met1 | bus | met1_bus | aF/um | 205.15 | 205.16 | 0.00731 | 5.5736 | 5.5527 | 0.02096 | 0.1 | 1.0038 | 0.039 | 83 | (-0.0788, -0.1301, -0.0212) | passes |
| met2 | R | met2_single_w1 | mOhm/um | 1267.1 | 1264.5 | 2.615 | 90.671 | 82.61 | 8.061 | 12.4 | 1.0976 | 1.668 | 83 | (-0.0788, -0.1301, -0.0212) | passes |
| met2 | C | met2_single_w1 | aF/um | 73.036 | 73.037 | 0.001034 | 1.0942 | 1.0775 | 0.01667 | 0.1 | 1.0155 | 0.055 | 68 | (+0.0752, +0.0594, -0.0458) | passes |
| met2 | Cp | met2_pair_w1_s1 | aF/um | 116.34 | 116.35 | 0.006553 | 3.549 | 3.5306 | 0.01845 | 0.1 | 1.0052 | 0.064 | 83 | (-0.0788, -0.1301, -0.0212) | passes |
| met2 | bus | met2_bus | aF/um | 165.08 | 165.08 | 0.003236 | 4.0743 | 4.0625 | 0.01178 | 0.1 | 1.0029 | 0.026 | 83 | (-0.0788, -0.1301, -0.0212) | passes |

- met3 is skipped: stack gate: Cp median 22.03 % and bus total 10.01 % above Magic. The liner form meets OpenRCX's three pattern couplings within 1 %, but OpenRCX is 4.3 to 14.9 % above Magic on met3, the solver's minimum pairs couple 8.4 to 9.0 % more than its three-wire patterns at the same spacing, and its pair couplings rise with width, to +34.0 % against Magic on met3_pair_w2_s4

No layer has a `left_out` record of the mc gate.

Figures, as the bench prints them:

```
sigma_error_R_li1 = 202.0471977071761
sigma_error_C_li1 = 0.023298874631718425
sigma_error_Cp_li1 = 0.03809999782463391
sigma_error_bus_li1 = 0.021006430662821707
sigma_error_R_met1 = 8.060987155935976
sigma_error_C_met1 = 0.01982416791153807
sigma_error_Cp_met1 = 0.016985872657051093
sigma_error_bus_met1 = 0.020964696984933084
sigma_error_R_met2 = 8.060987155935976
sigma_error_C_met2 = 0.01667450856505881
sigma_error_Cp_met2 = 0.01845247975789066
sigma_error_bus_met2 = 0.011784704074051966
left_out_stale_layers = 0
```

## Speed

Made by `suvira mc-speed build/stack --fit build/fit --samples 1000000 --seed 7 --out build/mc_speed --config suvira.toml` at commit 7736dda07139 on x86_64, 1 core(s) allowed. Each time is the best of 3 runs. The speed-up is one direct value's time over the polynomial's time per sample. The target applies to the classes whose direct value is a field solve. R's ratio is printed for information only.

| layer | class | structure | polynomial on 1,000,000 samples (s) | one direct value (s) | direct is | speed-up | target 1e+05 |
|---|---|---|---|---|---|---|---|
| li1 | R | li1_single_w1 | 0.0869 | 1.1e-06 | closed form Rs / (w_e t) | 12.7 | none, for information |
| li1 | C | li1_single_w1 | 0.0822 | 0.0926 | solve | 1.13e+06 | met |
| li1 | Cp | li1_pair_w1_s1 | 0.0851 | 0.145 | solve | 1.71e+06 | met |
| li1 | bus | li1_bus | 0.0631 | 0.198 | solve | 3.14e+06 | met |
| met1 | R | met1_single_w1 | 0.0761 | 1.28e-06 | closed form Rs / (w_e t) | 16.8 | none, for information |
| met1 | C | met1_single_w1 | 0.0778 | 0.0841 | solve | 1.08e+06 | met |
| met1 | Cp | met1_pair_w1_s1 | 0.0860 | 0.128 | solve | 1.49e+06 | met |
| met1 | bus | met1_bus | 0.0672 | 0.207 | solve | 3.09e+06 | met |
| met2 | R | met2_single_w1 | 0.0767 | 1.03e-06 | closed form Rs / (w_e t) | 13.4 | none, for information |
| met2 | C | met2_single_w1 | 0.0784 | 0.108 | solve | 1.38e+06 | met |
| met2 | Cp | met2_pair_w1_s1 | 0.0554 | 0.161 | solve | 2.9e+06 | met |
| met2 | bus | met2_bus | 0.0814 | 0.241 | solve | 2.95e+06 | met |

This file was written by scripts/report_mc from build/mc/summary.md and build/mc_speed/speed.md.
