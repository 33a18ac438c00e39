* noise of v1 as integrator 2 samples it

* ----------------------------------------------------------------------
* v1_noise.sp  closed-loop noise density of v1n in both phases
* ----------------------------------------------------------------------
* Integrator 2 takes v1 as 2 (vcm - v1n): its positive half samples v1n at
* the end of phi2 and its negative half at the end of phi1, 250 ns apart,
* so the two samples are independent and their variances add. The runner
* integrates each density into the variance of its sample. ngspice has no
* periodic noise analysis, so these .noise runs of the circuit held in
* each phase are an estimate of the sampled noise.
* KLU gives wrong .noise results, so this deck asks for Sparse.
.options sparse
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

* ======================================================================
* Supplies, references and bias current
* ======================================================================
Vdd    vdd_s   0 {vdd}
Rdd    vdd_s   vdd 1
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

* board decoupling
Cdd    vdd     vss  10n
Ccm    vcm     vss  10n
Ccms   vcms    vss  10n
Crefp  vrefp   vss  10n
Crefn  vrefn   vss  10n

* ======================================================================
* Held phases
* ======================================================================
* The comparator is held in reset, not latched as in phi2, because latched
* at v2 = 0 its operating point is the metastable one. The noise of v1 is
* the same in either state to 0.01 %.
.param ph1_on = 0
Vph1   ph1     0 {vdd * ph1_on}
Vph1b  ph1b    0 {vdd * (1 - ph1_on)}
Vph1e  ph1e    0 {vdd * ph1_on}
Vph1eb ph1eb   0 {vdd * (1 - ph1_on)}
Vph2   ph2     0 {vdd * (1 - ph1_on)}
Vph2b  ph2b    0 {vdd * ph1_on}
Vph2e  ph2e    0 {vdd * (1 - ph1_on)}
Vph2eb ph2eb   0 {vdd * ph1_on}
Vstrb  strobe  0 0
Vqb    qb      0 0

* ======================================================================
* Input stage, position 1 at mid-scale
* ======================================================================
Vexcp  excp_s  0 1.5 ac 1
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

XIN    sns ref res excp excn xin sum sel0 sel1 test ph1e ph1eb ph2e ph2eb
+      vcms vcm vdd vss inmux

* ======================================================================
* Resonator, one bias cell for both amplifiers
* ======================================================================
XBIAS  ibias nbias pbias ncas pcas vdd vss bias
XINT1  sum v1p v1n v2p v2n qb vrefp vrefn vcm nbias pbias ncas pcas
+      ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss int1
XINT2  v1n v2p v2n vcm nbias pbias ncas pcas ph1 ph1b ph2 ph2b ph1e ph1eb
+      ph2e ph2eb vdd vss int2

* comparator on integrator 2, with the wire load of the top level
Xcmp   v2p v2n strobe bit bitb vdd vss comparator
Cbit   bit     vss  10f
Cbitb  bitb    vss  10f

* ======================================================================
* DC paths
* ======================================================================
* The summing node, the inputs of OTA2 and both CMFB nodes float in a
* held phase. Chokes of 1 GH set them and are noiseless; at 100 kHz they
* are 10^9 times the impedance of C_I1, so they leave the loops open.
Lsum   v1n     sum       1g
Lip2   v2n     xint2.ip  1g
Lin2   v2p     xint2.in  1g
Bcm1   cm1_dc  0 v = v(nbias) + 0.5 * (v(v1p) + v(v1n)) - v(vcm)
Lcm1   cm1_dc  xint1.cm1 1g
Bcm2   cm2_dc  0 v = v(nbias) + 0.5 * (v(v2p) + v(v2n)) - v(vcm)
Lcm2   cm2_dc  xint2.cm2 1g

* the operating point at 125 C needs source stepping without these hints
.nodeset v(sum)=1.5 v(v1p)=1.5 v(v1n)=1.5 v(v2p)=1.5 v(v2n)=1.5
.nodeset v(xint2.ip)=1.5 v(xint2.in)=1.5

.control
set num_threads=1

* v1n against vcm, phi2 then phi1
noise v(vcm, v1n) vexcp dec 20 1k 1g
rusage all
alterparam ph1_on = 1
reset
noise v(vcm, v1n) vexcp dec 20 1k 1g
rusage all
wrdata v1_noise.txt noise1.onoise_spectrum noise3.onoise_spectrum
.endc
.end
