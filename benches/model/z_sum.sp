* sense-node impedance of integrator 1 in phi2

* ----------------------------------------------------------------------
* z_sum.sp  impedance behind xin in the phi2 state at 500 kHz
* ----------------------------------------------------------------------
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice

* ======================================================================
* Supplies, references and phases held in phi2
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

Vph1   ph1_s   0 0
Rph1   ph1_s   ph1 50
Vph1b  ph1b_s  0 {vdd}
Rph1b  ph1b_s  ph1b 50
Vph1e  ph1e_s  0 0
Rph1e  ph1e_s  ph1e 50
Vph1eb ph1eb_s 0 {vdd}
Rph1eb ph1eb_s ph1eb 50
Vph2   ph2_s   0 {vdd}
Rph2   ph2_s   ph2 50
Vph2b  ph2b_s  0 0
Rph2b  ph2b_s  ph2b 50
Vph2e  ph2e_s  0 {vdd}
Rph2e  ph2e_s  ph2e 50
Vph2eb ph2eb_s 0 0
Rph2eb ph2eb_s ph2eb 50

* integrator 2 outputs at vcm, DAC bit low
Vv2p   v2p_s   0 1.5
Rv2p   v2p_s   v2p 50
Vv2n   v2n_s   0 1.5
Rv2n   v2n_s   v2n 50
Vqb    qb      0 0

* ======================================================================
* Input stage, position 1 at full scale
* ======================================================================
Vexcp  excp_s  0 1.5
Rexcp  excp_s  excp 50
Vexcn  excn_s  0 1.5
Rexcn  excn_s  excn 50
Vsel0  sel0    0 {vdd}
Vsel1  sel1    0 0
Vtest  test    0 0

Csns   sns     excp 2.5p
Cpsns  sns     vss  0.2p
Cref   ref     excp 2p
Cpref  ref     vss  0.2p
Rres   res     excp 636.6k
Cpres  res     vss  0.2p

XIN    sns ref res excp excn xin sumi sel0 sel1 test ph1e ph1eb ph2e ph2eb
+      vcms vcm vdd vss inmux

* transfer-switch current, and the test current into xin
Vxin   sumi    sum  0
Ixin   0       xin  0 ac 1

* ======================================================================
* Integrator 1 with the C_s2 load of integrator 2
* ======================================================================
XBIAS  ibias nbias pbias ncas pcas vdd vss bias
XINT1  sum v1p v1n v2p v2n qb vrefp vrefn vcm nbias pbias ncas pcas
+      ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss int1

.include $ROOT/benches/cs2_load.spice

* DC paths
* The summing node and the CMFB node have no DC path in a held phase. The
* 10 Mohm paths set them and are 85 times the impedance of C_I1 at
* 500 kHz, which turns z by 0.7 degrees. Paths of 1 Gohm let the junction
* leakage at 125 C pull OTA1 out of its linear range.
Rdc1   v1n     sum  10meg
Bcm1   cm1_dc  0    v = v(nbias) + 0.5 * (v(v1p) + v(v1n)) - v(vcm)
Rcm1   cm1_dc  xint1.cm1 10meg

.control
set num_threads=1
ac lin 1 500k 500k
let vx   = v(xin) - v(vcm)
let vs   = v(sum) - v(vcm)
let zx   = vx / i(vxin)
let zs   = vs / i(vxin)
let z_re = real(zx)
let z_im = imag(zx)
let zs_re = real(zs)
let zs_im = imag(zs)
rusage all

* ======================================================================
* Figures
* ======================================================================
echo "z_sum_re_ohm = $&z_re"
echo "z_sum_im_ohm = $&z_im"
echo "z_node_re_ohm = $&zs_re"
echo "z_node_im_ohm = $&zs_im"
.endc
.end
