* Electrical width differences in three spellings
.param
+ li_dw = 0.017u
+ m1_dw = -39n
+ m2_dw = -2.5e-8
* + m3_dw = -0.025u
