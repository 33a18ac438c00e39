* clock phase falls with the phase loads of the modulator

* ----------------------------------------------------------------------
* clkgen.sp  falls of ph1 and ph2 after the clock rise
* ----------------------------------------------------------------------
* Every cell that the phases drive in the modulator is placed as there,
* with the loop broken at the DAC bit, so each phase sees its own gate and
* wiring load at the node voltages of a running cycle.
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
* on sources of their own, because with them on the equal outputs of
* integrator 2 the operating point fails at ss_cold.
Vcmpp  cmpp_s  0 1.505
Rcmpp  cmpp_s  cmpp 50
Vcmpn  cmpn_s  0 1.495
Rcmpn  cmpn_s  cmpn 50

* ======================================================================
* Modulator cells
* ======================================================================
XCLK   clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen
XBIAS  ibias nbias pbias ncas pcas vdd vss bias
XIN    sns ref res excp excn xin sum sel0 sel1 test ph1 ph1b ph2 ph2b vcms vcm
+      vdd vss inmux
XI1    sum v1p v1n v2p v2n qb vrefp vrefn vcm nbias pbias ncas pcas ph1 ph1b ph2 ph2b
+      ph1e ph1eb vdd vss int1
XI2    v1p v1n v2p v2n vcm nbias pbias ncas pcas ph1 ph1b ph2 ph2b ph2e ph2eb vdd vss int2
XCMP   cmpp cmpn strobe bit bitb vdd vss comparator
XREG   bit ph1 ph1b ph2 ph2b q qbreg vdd vss bitreg
XLSB   q   bs    vdd vddd vss lshift
XLSC   ph2 bsclk vdd vddd vss lshift
CWB    bit     vss  10f
CWQ    q       vss  20f

* ======================================================================
* Operating point
* ======================================================================
* The summing nodes and CMFB nodes have no DC path in a held phase. The
* switches give them 10 Mohm paths for the operating point and open at 1 ns.
.model swdc sw vt=0.5 vh=0.1 ron=10meg roff=1e15
Vdcon  dcon    0 pwl(0 1 1n 1 1.5n 0)
Sdc1   v1n     sum      dcon 0 swdc
Bcm1   cm1_dc  0 v = v(nbias) + 0.5 * (v(v1p) + v(v1n)) - v(vcm)
Sdccm1 cm1_dc  xi1.cm1  dcon 0 swdc
Sdc2p  v2n     xi2.ip   dcon 0 swdc
Sdc2n  v2p     xi2.in   dcon 0 swdc
Bcm2   cm2_dc  0 v = v(nbias) + 0.5 * (v(v2p) + v(v2n)) - v(vcm)
Sdccm2 cm2_dc  xi2.cm2  dcon 0 swdc

* the clock generator latches need a hint to find the phi2 state at t = 0
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph1e)=0 v(ph1eb)={vdd}
.nodeset v(ph2)={vdd} v(ph2b)=0 v(ph2e)={vdd} v(ph2eb)=0
.nodeset v(sum)=1.5 v(v1p)=1.5 v(v1n)=1.5 v(v2p)=1.5 v(v2n)=1.5

.control
set num_threads=1
save ph1 ph2
tran 0.5n 520n
rusage all
wrdata clkgen.txt v(ph1) v(ph2)
.endc
.end
