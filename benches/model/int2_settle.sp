* integrator 2 settling after a large step of v1

* ----------------------------------------------------------------------
* int2_settle.sp  step response of integrator 2 in one phi1
* ----------------------------------------------------------------------
* The positive half of C_s2 holds v1n from the operating point in phi2,
* and both halves move their charge into C_I2 in the first phi1. v1 of
* 1.7 Q_FS (2 (vcm - v1n) = 0.68 V) gives the step of 3.4 Q_FS that takes
* v2 to the peak of the behavioural run, 1.36 V differential.
.include $ROOT/spice/int2.spice

.param v1_diff = 0.68

* ======================================================================
* Supplies, references and clock
* ======================================================================
Vdd    vdd     0 {vdd}
Vss    vss     0 0
Vcm    vcm_s   0 1.5
Rcm    vcm_s   vcm 50
Iref   vdd     ibias 10u
Rref   vdd     ibias 10meg

Vclk   clk_s   0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk   clk_s   clk 50

* integrator 1 output
Vv1n   v1n_s   0 {1.5 - v1_diff / 2}
Rv1n   v1n_s   v1n 50

* ======================================================================
* Integrator 2
* ======================================================================
XCLK   clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen
XBIAS  ibias nbias pbias ncas pcas vdd vss bias
XINT2  v1n v2p v2n vcm nbias pbias ncas pcas ph1 ph1b ph2 ph2b ph1e ph1eb
+      ph2e ph2eb vdd vss int2

* ======================================================================
* Load, C_fb of integrator 1 and the comparator
* ======================================================================
* C_fb samples v2p in phi1 and takes v2n in phi2. Its plate a goes to
* vcm in place of the summing node of integrator 1.
Xcfb   vcm vcm fba fbb vcm vcm vss caps_int1
Xsfa1  fba  vcm  ph1e ph1eb vdd vss swtg
Xsfa2  fba  vcm  ph2e ph2eb vdd vss swtg
Xsfb1  fbb  v2p  ph1  ph1b  vdd vss swtg
Xsfb2  fbb  v2n  ph2  ph2b  vdd vss swtg
Cwfa   fba     vss  10f
Cwfb   fbb     vss  20f

Xcmp   v2p v2n strobe bit bitb vdd vss comparator
Cbit   bit     vss  10f
Cbitb  bitb    vss  10f

* ======================================================================
* Operating point
* ======================================================================
* The amplifier inputs and the CMFB node have no DC path in a held phase.
* Two switches give them 10 Mohm paths for the operating point and open
* at 1 ns.
.model swdc sw vt=0.5 vh=0.1 ron=10meg roff=1e15
Vdcon  dcon    0 pwl(0 1 1n 1 1.5n 0)
Sdcp   v2n     xint2.ip  dcon 0 swdc
Sdcn   v2p     xint2.in  dcon 0 swdc
Bcm2   cm2_dc  0 v = v(nbias) + 0.5 * (v(v2p) + v(v2n)) - v(vcm)
Sdccm  cm2_dc  xint2.cm2 dcon 0 swdc

* the clock generator latches need a hint to find the phi2 state at t = 0
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph1e)=0 v(ph1eb)={vdd}
.nodeset v(ph2)={vdd} v(ph2b)=0 v(ph2e)={vdd} v(ph2eb)=0
.nodeset v(v2p)=1.5 v(v2n)=1.5

.control
set num_threads=1
save v2p v2n ph1 ph1e
tran 0.5n 270n
rusage all
let v2d = v(v2p) - v(v2n)
wrdata int2_settle.txt v2d v(ph1) v(ph1e)
.endc
.end
