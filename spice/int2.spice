* ----------------------------------------------------------------------
* int2.spice  non-delaying fully differential integrator
* ----------------------------------------------------------------------
.subckt int2 v1n v2p v2n vcm nbias pbias ncas pcas
+ ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss

* amplifier
XOTA ip in v2p v2n vcm cm2 cm2 nbias pbias ncas pcas ph1 ph1b ph2 ph2b vdd vss ota

* C_s2 per side, C_I2 from v2n to ip and from v2p to in
XCAP s2pa s2pb s2na s2nb ip v2n in v2p vss caps_int2

* Both halves take v1n against vcm, so v1 is 2 (vcm - v1n) and the output
* common mode of OTA1, which v1p carries alone, never enters the loop.

* positive half, v1n sampled in ph2l and moved in ph1
* ph2le and ph2l fall in the non-overlap gap, after the summing node of
* integrator 1 has let go of the sense-node voltage that it carried when
* ph2e fell and before ph1 rises, so this half reads v1n within a few mV
* of what the negative half reads in phi1. The vcm switch opens at ph2le,
* ahead of the v1n switch, so the sample is taken at a node of fixed
* voltage. The transfer ends at ph1e, as in the negative half, where C_fb of
* integrator 1 takes v2.
XPH ph2e ph2l ph2lb ph2le ph2leb vdd vss lateph
XSPA1 s2pa vcm ph2le ph2leb vdd vss swtg
XSPA2 s2pa ip  ph1   ph1b   vdd vss swtg
XSPB1 s2pb v1n ph2l  ph2lb  vdd vss swtg
XSPB2 s2pb vcm ph1e  ph1eb  vdd vss swtg

* negative half, reset in ph2 and put between v1n and in in ph1
* Integrator 1 holds v1n in ph1, so this half moves -C_s2 (v1n - vcm). Its
* amplifier side opens first at ph1e, so the v1n switch injects nothing
* into C_I2.
XSNA1 s2na vcm ph2  ph2b  vdd vss swtg
XSNA2 s2na in  ph1e ph1eb vdd vss swtg
XSNB1 s2nb vcm ph2  ph2b  vdd vss swtg
XSNB2 s2nb v1n ph1  ph1b  vdd vss swtg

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
