# Solver grid

The solver places a grid line on every conductor edge, sidewall line, liner edge and dielectric
interface, so each cell has one permittivity. The new grid (grading "conductors") starts at a
step of 1.25 nm on every conductor edge and sidewall line and grows by 1.12 from there. A line
away from the conductors, such as a dielectric interface or the substrate, starts at the step
that this grading has reached at its distance from the nearest conductor edge, so it adds few
lines. The side walls take the step of that grading too, and no step is larger than the
configured coarsest step (2 um). The old grid (grading "interfaces") started at the
finest step (10 nm) on every line and grew by 1.25 up to 0.5 um.

You can check the grid with `scripts/report_grid`, which runs `python -m suvira.grid_review`.
It solves every stack structure and calibration pattern of the default configuration at nominal on the new grid and on
the same grid with every cell bisected (`Domain(refine=1)`), and compares the victim's Cg and
Cp. The stack is the vertical stack with the liner-form lateral fit of `build/stack/stack.json`
(made at commit b68a5d1037b2), so the sidewall liners are in place. This page was written by
that command on this machine at commit e001b9d5157e. A structure must come within 0.1 % of the bisected grid in both Cg and Cp.

Every structure is within 0.1 %. The worst is li1_pair_w2_s4 Cp at 0.0915 %.

| structure | old grid | new grid | bisected grid | Cg aF/um | Cg deviation % | Cp aF/um | Cp deviation % |
|---|---|---|---|---|---|---|---|
| li1_single_w1 | 197 x 233 | 227 x 141 | 453 x 281 | 81.583 | +0.0840 |  |  |
| li1_single_w2 | 201 x 233 | 237 x 141 | 473 x 281 | 92.818 | +0.0783 |  |  |
| li1_single_w4 | 207 x 233 | 249 x 141 | 497 x 281 | 111.833 | +0.0696 |  |  |
| li1_pair_w1_s1 | 223 x 233 | 337 x 141 | 673 x 281 | 51.106 | +0.0738 | 85.201 | +0.0803 |
| li1_pair_w1_s2 | 231 x 233 | 355 x 141 | 709 x 281 | 54.941 | +0.0705 | 54.458 | +0.0781 |
| li1_pair_w1_s4 | 237 x 233 | 369 x 141 | 737 x 281 | 60.847 | +0.0665 | 32.003 | +0.0906 |
| li1_pair_w2_s1 | 231 x 233 | 357 x 141 | 713 x 281 | 60.112 | +0.0658 | 92.166 | +0.0840 |
| li1_pair_w2_s2 | 239 x 233 | 375 x 141 | 749 x 281 | 63.769 | +0.0631 | 60.122 | +0.0812 |
| li1_pair_w2_s4 | 241 x 233 | 389 x 141 | 777 x 281 | 69.709 | +0.0600 | 36.136 | +0.0915 |
| li1_bus | 261 x 233 | 475 x 141 | 949 x 281 | 30.403 | +0.0435 | 56.283 | +0.0743 |
| met1_single_w1 | 193 x 233 | 217 x 164 | 433 x 327 | 82.866 | +0.0832 |  |  |
| met1_single_w2 | 199 x 233 | 231 x 164 | 461 x 327 | 90.543 | +0.0785 |  |  |
| met1_single_w4 | 205 x 233 | 243 x 164 | 485 x 327 | 102.878 | +0.0724 |  |  |
| met1_pair_w1_s1 | 217 x 233 | 321 x 164 | 641 x 327 | 48.132 | +0.0769 | 117.249 | +0.0665 |
| met1_pair_w1_s2 | 223 x 233 | 335 x 164 | 669 x 327 | 50.589 | +0.0747 | 86.265 | +0.0630 |
| met1_pair_w1_s4 | 229 x 233 | 347 x 164 | 693 x 327 | 54.723 | +0.0711 | 57.226 | +0.0655 |
| met1_pair_w2_s1 | 229 x 233 | 349 x 164 | 697 x 327 | 53.975 | +0.0703 | 125.986 | +0.0662 |
| met1_pair_w2_s2 | 235 x 233 | 363 x 164 | 725 x 327 | 56.263 | +0.0685 | 93.515 | +0.0622 |
| met1_pair_w2_s4 | 241 x 233 | 375 x 164 | 749 x 327 | 60.280 | +0.0655 | 62.726 | +0.0636 |
| met1_bus | 245 x 233 | 441 x 164 | 881 x 327 | 21.281 | +0.0540 | 92.530 | +0.0601 |
| met2_single_w1 | 193 x 233 | 217 x 165 | 433 x 329 | 73.095 | +0.0853 |  |  |
| met2_single_w2 | 199 x 233 | 231 x 165 | 461 x 329 | 79.258 | +0.0812 |  |  |
| met2_single_w4 | 205 x 233 | 243 x 165 | 485 x 329 | 88.967 | +0.0758 |  |  |
| met2_pair_w1_s1 | 217 x 233 | 321 x 165 | 641 x 329 | 41.897 | +0.0798 | 117.163 | +0.0662 |
| met2_pair_w1_s2 | 223 x 233 | 335 x 165 | 669 x 329 | 43.822 | +0.0776 | 86.250 | +0.0640 |
| met2_pair_w1_s4 | 229 x 233 | 347 x 165 | 693 x 329 | 47.017 | +0.0741 | 58.060 | +0.0684 |
| met2_pair_w2_s1 | 229 x 233 | 349 x 165 | 697 x 329 | 46.443 | +0.0739 | 126.154 | +0.0665 |
| met2_pair_w2_s2 | 235 x 233 | 363 x 165 | 725 x 329 | 48.192 | +0.0721 | 93.808 | +0.0639 |
| met2_pair_w2_s4 | 241 x 233 | 375 x 165 | 749 x 329 | 51.229 | +0.0691 | 63.938 | +0.0672 |
| met2_bus | 253 x 233 | 457 x 165 | 913 x 329 | 21.294 | +0.0558 | 72.305 | +0.0591 |
| met3_single_w1 | 199 x 233 | 233 x 181 | 465 x 361 | 79.805 | +0.0764 |  |  |
| met3_single_w2 | 205 x 233 | 245 x 181 | 489 x 361 | 86.758 | +0.0724 |  |  |
| met3_single_w4 | 211 x 233 | 257 x 181 | 513 x 361 | 98.208 | +0.0667 |  |  |
| met3_pair_w1_s1 | 235 x 233 | 367 x 181 | 733 x 361 | 46.108 | +0.0701 | 119.599 | +0.0579 |
| met3_pair_w1_s2 | 241 x 233 | 381 x 181 | 761 x 361 | 48.429 | +0.0680 | 87.127 | +0.0535 |
| met3_pair_w1_s4 | 243 x 233 | 393 x 181 | 785 x 361 | 52.369 | +0.0647 | 57.257 | +0.0549 |
| met3_pair_w2_s1 | 243 x 233 | 391 x 181 | 781 x 361 | 51.523 | +0.0644 | 127.131 | +0.0588 |
| met3_pair_w2_s2 | 249 x 233 | 405 x 181 | 809 x 361 | 53.694 | +0.0626 | 93.370 | +0.0538 |
| met3_pair_w2_s4 | 255 x 233 | 417 x 181 | 833 x 361 | 57.525 | +0.0598 | 61.988 | +0.0543 |
| met3_bus | 271 x 233 | 509 x 181 | 1017 x 361 | 18.990 | +0.0461 | 99.610 | +0.0524 |
| li1_pattern_s1 | 249 x 233 | 447 x 141 | 893 x 281 | 25.424 | +0.0488 | 78.962 | +0.0773 |
| li1_pattern_s2 | 261 x 233 | 483 x 141 | 965 x 281 | 32.262 | +0.0417 | 50.508 | +0.0752 |
| li1_pattern_s4 | 273 x 233 | 511 x 141 | 1021 x 281 | 42.645 | +0.0353 | 30.059 | +0.0902 |
| met1_pattern_s1 | 241 x 233 | 425 x 164 | 849 x 327 | 19.188 | +0.0572 | 107.024 | +0.0625 |
| met1_pattern_s2 | 253 x 233 | 453 x 164 | 905 x 327 | 23.804 | +0.0502 | 78.734 | +0.0594 |
| met1_pattern_s4 | 261 x 233 | 477 x 164 | 953 x 327 | 31.087 | +0.0414 | 52.582 | +0.0636 |
| met2_pattern_s1 | 241 x 233 | 425 x 165 | 849 x 329 | 16.562 | +0.0647 | 105.837 | +0.0609 |
| met2_pattern_s2 | 253 x 233 | 453 x 165 | 905 x 329 | 20.351 | +0.0577 | 77.561 | +0.0587 |
| met2_pattern_s4 | 261 x 233 | 477 x 165 | 953 x 329 | 26.093 | +0.0472 | 52.277 | +0.0650 |
| met3_pattern_s1 | 267 x 233 | 501 x 181 | 1001 x 361 | 17.734 | +0.0479 | 109.768 | +0.0544 |
| met3_pattern_s2 | 279 x 233 | 529 x 181 | 1057 x 361 | 22.113 | +0.0421 | 79.929 | +0.0503 |
| met3_pattern_s4 | 287 x 233 | 551 x 181 | 1101 x 361 | 29.111 | +0.0356 | 52.837 | +0.0527 |
