* ----------------------------------------------------------------------
* elebpsd.spice  bandpass sigma-delta modulator, analog top
* ----------------------------------------------------------------------
.subckt elebpsd vdd vss vddd clk excp excn sns ref res vrefp vrefn vcm vcms
+ ibias sel1 sel0 test bs bsclk

* clock phases and bias
XCLK clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen
XBIAS ibias nbias pbias ncas pcas vdd vss bias

* input stage
XIN sns ref res excp excn xin sum sel0 sel1 test ph1e ph1eb ph2e ph2eb vcms vcm
+ vdd vss inmux

* resonator
XI1 sum v1p v1n v2p v2n qb vrefp vrefn vcm nbias pbias ncas pcas ph1 ph1b ph2 ph2b
+ ph1e ph1eb ph2e ph2eb vdd vss int1
XI2 v1n v2p v2n vcm nbias pbias ncas pcas ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb
+ vdd vss int2

* quantiser, strobed with the rise of ph1b
XCMP v2p v2n strobe bit bitb vdd vss comparator

* the bit is held one cycle before it reaches the DAC
XREG bit ph1 ph1b ph2 ph2b q qb vdd vss bitreg

* outputs to the 1.2 V decimator, clocked at the rise of ph2 when q is still
XLSB q   bs    vdd vddd vss lshift
XLSC ph2 bsclk vdd vddd vss lshift

* wire load estimates
CWB   bit  vss 10f
CWQ   q    vss 20f
.ends
