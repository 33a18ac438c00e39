* ----------------------------------------------------------------------
* int1_stage.spice  supplies and operating point of integrator 1
* ----------------------------------------------------------------------
* Included by the integrator and kappa decks, after their instances. Needs
* XINT1 on the nets sum, v1p and v1n, and the clock generator's phases.

* ======================================================================
* Supplies and references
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
