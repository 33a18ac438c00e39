.subckt caps_int1 ci_top ci_bot fb_top fb_bot dac_top dac_bot vss
X1 ci_top ci_bot cap_cmim l=13.44u w=13.44u
X2 fb_top fb_bot cap_cmim l=13.44u w=13.44u
X3 vss vss cap_cmim l=13.44u w=13.44u
.ends caps_int1
