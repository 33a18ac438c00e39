* ----------------------------------------------------------------------
* int2.spice  non-delaying fully differential integrator
* ----------------------------------------------------------------------
.subckt int2 v1p v1n v2p v2n vcm nbias pbias ncas pcas
+ ph1 ph1b ph2 ph2b ph2e ph2eb vdd vss

* amplifier
XOTA ip in v2p v2n vcm cm2 cm2 nbias pbias ncas pcas ph1 ph1b ph2 ph2b vdd vss ota

* C_s2 per side, C_I2 from v2n to ip and from v2p to in
XCAP s2pa s2pb s2na s2nb ip v2n in v2p vss caps_int2

* C_s2 plates a, on vcm in ph2 and on the amplifier inputs in ph1
* The vcm switches open at ph2e, ahead of the v1 switches, so the sample of
* v1 is taken at a node of fixed voltage.
XSPA1 s2pa vcm ph2e ph2eb vdd vss swtg
XSPA2 s2pa ip  ph1  ph1b  vdd vss swtg
XSNA1 s2na vcm ph2e ph2eb vdd vss swtg
XSNA2 s2na in  ph1  ph1b  vdd vss swtg

* C_s2 plates b, crossed onto v1 in ph2 and on vcm in ph1
XSPB1 s2pb v1n ph2 ph2b vdd vss swtg
XSPB2 s2pb vcm ph1 ph1b vdd vss swtg
XSNB1 s2nb v1p ph2 ph2b vdd vss swtg
XSNB2 s2nb vcm ph1 ph1b vdd vss swtg

* wire load estimates
CWIP  ip   vss 20f
CWIN  in   vss 20f
CWOP  v2p  vss 30f
CWON  v2n  vss 30f
CWPA  s2pa vss 10f
CWNA  s2na vss 10f
CWPB  s2pb vss 10f
CWNB  s2nb vss 10f
.ends
