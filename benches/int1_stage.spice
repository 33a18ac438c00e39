* ----------------------------------------------------------------------
* int1_stage.spice  supplies, C_s2 load and operating point of integrator 1
* ----------------------------------------------------------------------
* Included by the integrator and kappa decks, after their instances. Needs
* XINT1 on the nets sum, v1p and v1n, and the clock generator's phases.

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
* Load, C_s2 of integrator 2 switched as in int2
* ======================================================================
* In phi1 plates a go to a vcm stand-in for the integrator 2 virtual ground.
Xcs2   s2pa s2pb s2na s2nb vcm vcm vcm vcm vss caps_int2
Xspa1  s2pa vcm  ph2e ph2eb vdd vss swtg
Xspa2  s2pa vcm  ph1  ph1b  vdd vss swtg
Xsna1  s2na vcm  ph2e ph2eb vdd vss swtg
Xsna2  s2na vcm  ph1  ph1b  vdd vss swtg
Xspb1  s2pb v1n  ph2  ph2b  vdd vss swtg
Xspb2  s2pb vcm  ph1  ph1b  vdd vss swtg
Xsnb1  s2nb v1p  ph2  ph2b  vdd vss swtg
Xsnb2  s2nb vcm  ph1  ph1b  vdd vss swtg
Cwpa   s2pa    vss  10f
Cwna   s2na    vss  10f
Cwpb   s2pb    vss  10f
Cwnb   s2nb    vss  10f

* ======================================================================
* Operating point
* ======================================================================
* The summing node and the CMFB output of integrator 1 have no DC path, and
* the operating point fails without one. Two switches give them 10 Mohm
* paths for the operating point and open at 1 ns: feedback from v1n, and the
* charge balance of the CMFB capacitors on the inner node cm1.
.model swdc sw vt=0.5 vh=0.1 ron=10meg roff=1e15
Vdcon  dcon    0 pwl(0 1 1n 1 1.5n 0)
Sdcs   v1n     sum       dcon 0 swdc
Bcm1   cm1_dc  0 v = v(nbias) + 0.5 * (v(v1p) + v(v1n)) - v(vcm)
Sdccm  cm1_dc  xint1.cm1 dcon 0 swdc

* the clock generator latches need a hint to find the phi2 state at t = 0
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph1e)=0 v(ph1eb)={vdd}
.nodeset v(ph2)={vdd} v(ph2b)=0 v(ph2e)={vdd} v(ph2eb)=0
.nodeset v(sum)=1.5 v(v1p)=1.5 v(v1n)=1.5
