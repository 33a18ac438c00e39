* clock phase falls with the phase loads of the modulator

* ----------------------------------------------------------------------
* clkgen.sp  falls of ph1e and ph2e after the clock rise
* ----------------------------------------------------------------------
* Every cell that the phases drive in the modulator is placed as there,
* with the loop broken at the DAC bit, so each phase sees its own gate and
* wiring load at the node voltages of a running cycle. The falls are read
* in the second cycle.
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

* ======================================================================
* Supplies, references, clock and sensor
* ======================================================================
Vdd    vdd     0 {vdd}
Vddd   vddd    0 {vddd}
Vss    vss     0 0
Vcm    vcm_s   0 1.5
Rcm    vcm_s   vcm 50
Vcms   vcms_s  0 1.5
Rcms   vcms_s  vcms 50
Vrefp  vrefp_s 0 2.5
Rrefp  vrefp_s vrefp 50
Vrefn  vrefn_s 0 0.5
Rrefn  vrefn_s vrefn 50
Iref   vdd     ibias 10u
Rref   vdd     ibias 10meg

Vclk   clk_s   0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk   clk_s   clk 50

Vexcp  excp_s  0 1.5
Rexcp  excp_s  excp 50
Vexcn  excn_s  0 1.5
Rexcn  excn_s  excn 50
Vsel0  sel0    0 {vdd}
Vsel1  sel1    0 0
Vtest  test    0 0

Csns   sns     excp 2.25p
Cpsns  sns     vss  0.2p
Cref   ref     excp 2p
Cpref  ref     vss  0.2p
Rres   res     excp 636.6k
Cpres  res     vss  0.2p

* DAC bit held low
Vqb    qb      0 0

* The comparator is only a load on strobe here. Its inputs sit 10 mV apart
* on sources of their own, so that its latch resolves in the first cycle.
Vcmpp  cmpp_s  0 1.505
Rcmpp  cmpp_s  cmpp 50
Vcmpn  cmpn_s  0 1.495
Rcmpn  cmpn_s  cmpn 50

* ======================================================================
* Modulator cells
* ======================================================================
XCLK   clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen
XBIAS  ibias nbias pbias ncas pcas vdd vss bias
XIN    sns ref res excp excn xin sum sel0 sel1 test ph1e ph1eb ph2e ph2eb vcms vcm
+      vdd vss inmux
XI1    sum v1p v1n v2p v2n qb vrefp vrefn vcm nbias pbias ncas pcas ph1 ph1b ph2 ph2b
+      ph1e ph1eb ph2e ph2eb vdd vss int1
XI2    v1n v2p v2n vcm nbias pbias ncas pcas ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb
+      vdd vss int2
XCMP   cmpp cmpn strobe bit bitb vdd vss comparator
XREG   bit ph1 ph1b ph2 ph2b q qbreg vdd vss bitreg
XLSB   q   bs    vdd vddd vss lshift
XLSC   ph2 bsclk vdd vddd vss lshift
CWB    bit     vss  10f
CWQ    q       vss  20f

* ======================================================================
* Initial state
* ======================================================================
* The run starts from initial conditions (uic), not from an operating
* point, because with a weak bias the operating point of the OTAs can fail
* and the phase falls do not depend on it. The phases start in the phi2
* state and the amplifier nodes at vcm, and the first cycle carries the
* start.
.ic v(ph1)=0 v(ph1b)={vdd} v(ph1e)=0 v(ph1eb)={vdd}
.ic v(ph2)={vdd} v(ph2b)=0 v(ph2e)={vdd} v(ph2eb)=0
.ic v(sum)=1.5 v(v1p)=1.5 v(v1n)=1.5 v(v2p)=1.5 v(v2n)=1.5

.control
set num_threads=1
save ph1e ph2e
tran 0.5n 1020n uic
rusage all
wrdata clkgen.txt v(ph1e) v(ph2e)
.endc
.end
