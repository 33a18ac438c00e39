* ----------------------------------------------------------------------
* cs2_load.spice  C_s2 of integrator 2 switched as in int2
* ----------------------------------------------------------------------
* Loads v1n of integrator 1 as integrator 2 does, with the late sample
* phases of lateph. In phi1 plates a go to a vcm stand-in for the
* integrator 2 virtual ground. Needs the nets v1n and vcm and the clock
* generator's phases.
Xcs2   s2pa s2pb s2na s2nb vcm vcm vcm vcm vss caps_int2
Xcs2ph ph2e cph2l cph2lb cph2le cph2leb vdd vss lateph
Xspa1  s2pa vcm  cph2le cph2leb vdd vss swtg
Xspa2  s2pa vcm  ph1  ph1b  vdd vss swtg
Xspb1  s2pb v1n  cph2l  cph2lb  vdd vss swtg
Xspb2  s2pb vcm  ph1e ph1eb vdd vss swtg
Xsna1  s2na vcm  ph2  ph2b  vdd vss swtg
Xsna2  s2na vcm  ph1e ph1eb vdd vss swtg
Xsnb1  s2nb vcm  ph2  ph2b  vdd vss swtg
Xsnb2  s2nb v1n  ph1  ph1b  vdd vss swtg
Cwpa   s2pa    vss  10f
Cwna   s2na    vss  10f
Cwpb   s2pb    vss  10f
Cwnb   s2nb    vss  10f
