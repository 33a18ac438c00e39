* ----------------------------------------------------------------------
* int1.spice  delaying integrator with DAC and resonator feedback
* ----------------------------------------------------------------------
.subckt int1 sum v1p v1n v2p v2n qb vrefp vrefn vcm nbias pbias ncas pcas
+ ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss

* amplifier, inverting input on vcm
XOTA sum vcm v1p v1n vcm cm1 cm1 nbias pbias ncas pcas ph1 ph1b ph2 ph2b vdd vss ota

* C_I1 from v1n to sum, C_fb plates a and b, C_dac plates a and b
XCAP sum v1n fba fbb daca dacb vss caps_int1

* C_fb plate a on vcm in ph1, on the summing node in ph2e
* Plate a opens first at ph1e, so the sample of v2 is taken at a node of
* fixed voltage and its charge injection does not depend on the signal.
* Every summing-node switch opens at the fall of ph2e, with the input
* stage's transfer, and so ahead of the C_fb and DAC plate b switches and of
* every switch on v1n, whose kicks then reach no charge of integrator 1.
XSFA1 fba vcm ph1e ph1eb vdd vss swtg
XSFA2 fba sum ph2e ph2eb vdd vss swtg

* C_fb plate b on v2p in ph1, on v2n in ph2, so it delivers -C_fb v2
XSFB1 fbb v2p ph1 ph1b vdd vss swtg
XSFB2 fbb v2n ph2 ph2b vdd vss swtg

* C_dac plate a
XSDA1 daca vcm ph1e ph1eb vdd vss swtg
XSDA2 daca sum ph2e ph2eb vdd vss swtg

* reference switching of C_dac plate b
XDAC qb ph1 ph1b ph2 ph2b vrefp vrefn vcm dacb vdd vss dac

* wire load estimates
CWS   sum  vss 40f
CWOP  v1p  vss 30f
CWON  v1n  vss 30f
CWFA  fba  vss 10f
CWFB  fbb  vss 20f
CWDA  daca vss 10f
.ends
