* caps_int1 in the form Magic extracts it, with fewer dummies
.subckt caps_int1 ci_top ci_bot fb_top fb_bot dac_top dac_bot vss
X0 vss vss cap_cmim l=13.44u w=13.44u
X1 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X2 fb_top fb_bot cap_cmim l=13.44u w=13.44u
X3 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X4 dac_top dac_bot cap_cmim l=13.44u w=13.44u
X5 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X6 fb_top fb_bot cap_cmim l=13.44u w=13.44u
X7 ci_top ci_bot cap_cmim l=13.44u
+ w=13.44u
X8 dac_top dac_bot cap_cmim l=13.44u w=13.44u
X9 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X10 fb_top fb_bot cap_cmim l=13.44u w=13.44u
X11 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X12 fb_top fb_bot cap_cmim l=13.44u w=13.44u
X13 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X14 fb_bot fb_top cap_cmim l=13.44u w=13.44u
X15 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X16 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X17 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X18 vss vss cap_cmim l=13.44u w=13.44u
Cw0 ci_bot ci_top 1.44149e-14
Cw1 fb_top vss 1.70924e-14
.ends caps_int1

* another cell with plates of the same names
.subckt caps_other ci_top ci_bot vss
X0 ci_top ci_bot cap_cmim l=20u w=20u
.ends caps_other
