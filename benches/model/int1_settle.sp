* integrator 1 settling after the largest loop step

* ----------------------------------------------------------------------
* int1_settle.sp  step response of integrator 1 in one phi2
* ----------------------------------------------------------------------
* The operating point holds v1 at the low end of its swing, so the first
* phi2 takes the +4.6 Q_FS step of the integrator bench (DAC 1, C_fb 3.25,
* branch 0.35) from -2.3 to +2.3 Q_FS, and one cycle is enough.
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice

.param exc_step = 0.764
.param v2_diff  = 1.3
.param v1_start = 0.46

* ======================================================================
* Supplies, references and clock
* ======================================================================
Vdd    vdd     0 {vdd}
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

* ======================================================================
* Loop step
* ======================================================================
* DAC bit low and integrator 2 outputs held, so C_dac and C_fb move their
* charge in the first phi2 as in every cycle. The excitation steps just
* after phi2 rises, so the branch charge arrives at once.
Vqb    qb      0 0
Vv2p   v2p_s   0 {1.5 - v2_diff / 2}
Rv2p   v2p_s   v2p 50
Vv2n   v2n_s   0 {1.5 + v2_diff / 2}
Rv2n   v2n_s   v2n 50

Vexcp  excp_s  0 pulse({1.5 - exc_step / 2} {1.5 + exc_step / 2} 276n 2n 2n 498n 1u)
Rexcp  excp_s  excp 50
Vexcn  excn_s  0 pulse({1.5 + exc_step / 2} {1.5 - exc_step / 2} 276n 2n 2n 498n 1u)
Rexcn  excn_s  excn 50

* ======================================================================
* Input stage, position 1 at full scale
* ======================================================================
Vsel0  sel0    0 {vdd}
Vsel1  sel1    0 0
Vtest  test    0 0

Csns   sns     excp 2.5p
Cpsns  sns     vss  0.2p
Cref   ref     excp 2p
Cpref  ref     vss  0.2p
Rres   res     excp 636.6k
Cpres  res     vss  0.2p

XIN    sns ref res excp excn xin sum sel0 sel1 test ph1e ph1eb ph2e ph2eb
+      vcms vcm vdd vss inmux

* ======================================================================
* Integrator 1 with the C_s2 load of integrator 2
* ======================================================================
XCLK   clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen
XBIAS  ibias nbias pbias ncas pcas vdd vss bias
XINT1  sum v1p v1n v2p v2n qb vrefp vrefn vcm nbias pbias ncas pcas
+      ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss int1

.include $ROOT/benches/cs2_load.spice

* ======================================================================
* Operating point
* ======================================================================
* Two switches give the summing node and the CMFB node 10 Mohm paths for
* the operating point and open at 1 ns. The first holds v1n at v1_start
* above the summing node, which presets C_I1 to the low end of the swing.
.model swdc sw vt=0.5 vh=0.1 ron=10meg roff=1e15
Vdcon  dcon    0 pwl(0 1 1n 1 1.5n 0)
Vpre   v1n     v1n_pre {v1_start}
Sdcs   v1n_pre sum       dcon 0 swdc
Bcm1   cm1_dc  0 v = v(nbias) + 0.5 * (v(v1p) + v(v1n)) - v(vcm)
Sdccm  cm1_dc  xint1.cm1 dcon 0 swdc

* The clock generator latches need a hint to find the phi2 state at t = 0,
* and v1n one at its preset level, without which the operating point fell
* back to a transient one at ss_cold.
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph1e)=0 v(ph1eb)={vdd}
.nodeset v(ph2)={vdd} v(ph2b)=0 v(ph2e)={vdd} v(ph2eb)=0
.nodeset v(sum)=1.5 v(v1n)={1.5 + v1_start}

.control
set num_threads=1
save vcm v1n ph2 ph2e
tran 0.5n 520n
rusage all
* v1 as integrator 2 takes it
let v1d = 2 * (v(vcm) - v(v1n))
wrdata int1_settle.txt v1d v(ph2) v(ph2e)
.endc
.end
