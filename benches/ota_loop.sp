* OTA loop gains of both integrators in both clock phases

* ----------------------------------------------------------------------
* ota_loop.sp  differential and common-mode phase margins
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/netlist/ota.spice
.include build/netlist/bias.spice
.include build/netlist/swtg.spice
.include build/netlist/dac.spice
.include build/netlist/comparator.spice
.include build/netlist/caps_int1.spice
.include build/netlist/caps_int2.spice
.include build/netlist/cap_eq.spice

* ======================================================================
* Supplies, references and phases
* ======================================================================
Vdd    vdd     0 {vdd}
Vss    vss     0 0
Vcms   vcm_s   0 1.5
Rcm    vcm_s   vcm 50
Vcmss  vcms_s  0 1.5
Rcms   vcms_s  vcms 50
Vrefp  vrefp_s 0 2.5
Rrefp  vrefp_s vrefp 50
Vrefn  vrefn_s 0 0.5
Rrefn  vrefn_s vrefn 50
Iref   vdd     ibias 10u
Rref   vdd     ibias 10meg

* phases are DC levels, set to phi1 or phi2 by the control block
.param ph1_on=1 ph2_on=0
Vph1   ph1_s   0 {vdd * ph1_on}
Rph1   ph1_s   ph1 50
Vph1b  ph1b_s  0 {vdd * (1 - ph1_on)}
Rph1b  ph1b_s  ph1b 50
Vph2   ph2_s   0 {vdd * ph2_on}
Rph2   ph2_s   ph2 50
Vph2b  ph2b_s  0 {vdd * (1 - ph2_on)}
Rph2b  ph2b_s  ph2b 50
Vclk   clk     0 0

Xbias  ibias nbias pbias ncas pcas vdd vss bias

* ======================================================================
* Integrator 1
* ======================================================================
Xota1  a1 vcm o1p o1n vcm cmo1 cmi1 nbias pbias ncas pcas ph1 ph1b ph2 ph2b vdd vss ota

* loop breaks
Vt1    a1      sum1 dc 0 ac 0
It1    0       a1   dc 0 ac 0
Vc1    cmi1    cmo1 dc 0 ac 0
Ic1    0       cmi1 dc 0 ac 0

* capacitor array, DAC and C_fb switches
Xci1   sum1 o1n fb_a fb_b dac_top sum1 vss caps_int1
Xdac   vdd vss ph1 ph2 vrefp vrefn vcm dac_top vdd vss dac
Xfa2   fb_a    sum1 ph2 ph2b vdd vss swtg
Xfb2   fb_b    vcm  ph2 ph2b vdd vss swtg
Xfa1   fb_a    o2p  ph1 ph1b vdd vss swtg
Xfb1   fb_b    o2n  ph1 ph1b vdd vss swtg

* sensor branch
Xxs1   xin     sum1 ph2 ph2b vdd vss swtg
Xxs2   xin     sum1 ph2 ph2b vdd vss swtg
Xxs3   xin     sum1 ph2 ph2b vdd vss swtg
Xxs4   xin     sum1 ph2 ph2b vdd vss swtg
Xxh    xin     vcms ph1 ph1b vdd vss swtg
Xceq   xin     vcms cap_eq

* ======================================================================
* Integrator 2
* ======================================================================
Xota2  a2p a2n o2p o2n vcm cmo2 cmi2 nbias pbias ncas pcas ph1 ph1b ph2 ph2b vdd vss ota

* loop breaks, driven in antiphase for the differential loop
Vt2p   a2p     sum2p dc 0 ac 0
Vt2n   a2n     sum2n dc 0 ac 0 180
It2p   0       a2p   dc 0 ac 0
It2n   0       a2n   dc 0 ac 0 180
Vc2    cmi2    cmo2  dc 0 ac 0
Ic2    0       cmi2  dc 0 ac 0

* sampling and integrating capacitors
Xci2   s2p_t s2p_b s2n_t s2n_b sum2p o2n sum2n o2p vss caps_int2
Xsp2   s2p_b   o1p   ph2 ph2b vdd vss swtg
Xsn2   s2n_b   o1n   ph2 ph2b vdd vss swtg
Xsp2t  s2p_t   vcm   ph2 ph2b vdd vss swtg
Xsn2t  s2n_t   vcm   ph2 ph2b vdd vss swtg
Xsp1   s2p_b   vcm   ph1 ph1b vdd vss swtg
Xsn1   s2n_b   vcm   ph1 ph1b vdd vss swtg
Xsp1t  s2p_t   sum2p ph1 ph1b vdd vss swtg
Xsn1t  s2n_t   sum2n ph1 ph1b vdd vss swtg

* comparator inputs, latch in reset
Xcmp   o2p o2n clk q qb vdd vss comparator

* ======================================================================
* DC operating point
* ======================================================================
* Summing nodes and CMFB outputs have no DC path in a held phase. 10 Mohm
* paths set them and leave the loops untouched near crossover: feedback
* resistors put the outputs at vcm, and each CMFB output is pulled to the
* charge balance of its capacitors (cmo - nbias equal to the output common
* mode less vcm).
Rdc1   o1n     sum1  10meg
Rdc2p  o2n     sum2p 10meg
Rdc2n  o2p     sum2n 10meg
Bcm1   cm1_dc  0 v = v(nbias) + 0.5 * (v(o1p) + v(o1n)) - v(vcm)
Rcm1   cm1_dc  cmo1 10meg
Bcm2   cm2_dc  0 v = v(nbias) + 0.5 * (v(o2p) + v(o2n)) - v(vcm)
Rcm2   cm2_dc  cmo2 10meg

.control
set num_threads=1

* Each loop is broken at the OTA side of a series source (loop input a,
* returned node b). Voltage and current injection are combined as
* Middlebrook's double injection, because the OTA gate and the CMFB
* capacitors load the break as much as the network drives it.
* ======================================================================
* phi1, integrator 1 holds and integrator 2 transfers
* ======================================================================
alterparam ph1_on = 1
alterparam ph2_on = 0
reset

* integrator 1 differential
alter vt1 acmag = 1
ac dec 40 10k 2g
let tv = -v(sum1) / v(a1)
set vplot = $curplot
alter vt1 acmag = 0
alter it1 acmag = 1
ac dec 40 10k 2g
let ti = i(vt1) / (1 - i(vt1))
alter it1 acmag = 0
let tv = {$vplot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_ph = 180 / pi * cph(loop_gain)
let fc_int1_ph1 = -1
let phc_int1_ph1 = 1e6
meas ac fc_int1_ph1 when loop_db=0 fall=1
meas ac phc_int1_ph1 find loop_ph at=fc_int1_ph1
let pm = 180 + phc_int1_ph1
set ok_int1_ph1 = 0
if fc_int1_ph1 > 0 & phc_int1_ph1 < 1e5 & pm > -180 & pm < 180
  set ok_int1_ph1 = 1
  set pm_int1_ph1 = $&pm
  echo "pm_int1_ph1_deg = $&pm"
end
destroy $vplot
destroy $curplot

* integrator 2 differential
alter vt2p acmag = 1
alter vt2n acmag = 1
ac dec 40 10k 2g
let tv = -(v(sum2p) - v(sum2n)) / (v(a2p) - v(a2n))
set vplot = $curplot
alter vt2p acmag = 0
alter vt2n acmag = 0
alter it2p acmag = 1
alter it2n acmag = 1
ac dec 40 10k 2g
let ti = (i(vt2p) - i(vt2n)) / (2 - i(vt2p) + i(vt2n))
alter it2p acmag = 0
alter it2n acmag = 0
let tv = {$vplot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_ph = 180 / pi * cph(loop_gain)
let fc_int2_ph1 = -1
let phc_int2_ph1 = 1e6
meas ac fc_int2_ph1 when loop_db=0 fall=1
meas ac phc_int2_ph1 find loop_ph at=fc_int2_ph1
let pm = 180 + phc_int2_ph1
set ok_int2_ph1 = 0
if fc_int2_ph1 > 0 & phc_int2_ph1 < 1e5 & pm > -180 & pm < 180
  set ok_int2_ph1 = 1
  set pm_int2_ph1 = $&pm
  echo "pm_int2_ph1_deg = $&pm"
end
destroy $vplot
destroy $curplot

* integrator 1 common mode
alter vc1 acmag = 1
ac dec 40 10k 2g
let tv = -v(cmo1) / v(cmi1)
set vplot = $curplot
alter vc1 acmag = 0
alter ic1 acmag = 1
ac dec 40 10k 2g
let ti = i(vc1) / (1 - i(vc1))
alter ic1 acmag = 0
let tv = {$vplot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_ph = 180 / pi * cph(loop_gain)
let fc_cm_int1_ph1 = -1
let phc_cm_int1_ph1 = 1e6
meas ac fc_cm_int1_ph1 when loop_db=0 fall=1
meas ac phc_cm_int1_ph1 find loop_ph at=fc_cm_int1_ph1
let pm = 180 + phc_cm_int1_ph1
set ok_cm_int1_ph1 = 0
if fc_cm_int1_ph1 > 0 & phc_cm_int1_ph1 < 1e5 & pm > -180 & pm < 180
  set ok_cm_int1_ph1 = 1
  set pm_cm_int1_ph1 = $&pm
  echo "cm_pm_int1_ph1_deg = $&pm"
end
destroy $vplot
destroy $curplot

* integrator 2 common mode
alter vc2 acmag = 1
ac dec 40 10k 2g
let tv = -v(cmo2) / v(cmi2)
set vplot = $curplot
alter vc2 acmag = 0
alter ic2 acmag = 1
ac dec 40 10k 2g
let ti = i(vc2) / (1 - i(vc2))
alter ic2 acmag = 0
let tv = {$vplot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_ph = 180 / pi * cph(loop_gain)
let fc_cm_int2_ph1 = -1
let phc_cm_int2_ph1 = 1e6
meas ac fc_cm_int2_ph1 when loop_db=0 fall=1
meas ac phc_cm_int2_ph1 find loop_ph at=fc_cm_int2_ph1
let pm = 180 + phc_cm_int2_ph1
set ok_cm_int2_ph1 = 0
if fc_cm_int2_ph1 > 0 & phc_cm_int2_ph1 < 1e5 & pm > -180 & pm < 180
  set ok_cm_int2_ph1 = 1
  set pm_cm_int2_ph1 = $&pm
  echo "cm_pm_int2_ph1_deg = $&pm"
end
destroy $vplot
destroy $curplot

* ======================================================================
* phi2, integrator 1 transfers and integrator 2 holds
* ======================================================================
alterparam ph1_on = 0
alterparam ph2_on = 1
reset

* integrator 1 differential
alter vt1 acmag = 1
ac dec 40 10k 2g
let tv = -v(sum1) / v(a1)
set vplot = $curplot
alter vt1 acmag = 0
alter it1 acmag = 1
ac dec 40 10k 2g
let ti = i(vt1) / (1 - i(vt1))
alter it1 acmag = 0
let tv = {$vplot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_ph = 180 / pi * cph(loop_gain)
let fc_int1_ph2 = -1
let phc_int1_ph2 = 1e6
meas ac fc_int1_ph2 when loop_db=0 fall=1
meas ac phc_int1_ph2 find loop_ph at=fc_int1_ph2
let pm = 180 + phc_int1_ph2
set ok_int1_ph2 = 0
if fc_int1_ph2 > 0 & phc_int1_ph2 < 1e5 & pm > -180 & pm < 180
  set ok_int1_ph2 = 1
  set pm_int1_ph2 = $&pm
  echo "pm_int1_ph2_deg = $&pm"
end
destroy $vplot
destroy $curplot

* integrator 2 differential
alter vt2p acmag = 1
alter vt2n acmag = 1
ac dec 40 10k 2g
let tv = -(v(sum2p) - v(sum2n)) / (v(a2p) - v(a2n))
set vplot = $curplot
alter vt2p acmag = 0
alter vt2n acmag = 0
alter it2p acmag = 1
alter it2n acmag = 1
ac dec 40 10k 2g
let ti = (i(vt2p) - i(vt2n)) / (2 - i(vt2p) + i(vt2n))
alter it2p acmag = 0
alter it2n acmag = 0
let tv = {$vplot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_ph = 180 / pi * cph(loop_gain)
let fc_int2_ph2 = -1
let phc_int2_ph2 = 1e6
meas ac fc_int2_ph2 when loop_db=0 fall=1
meas ac phc_int2_ph2 find loop_ph at=fc_int2_ph2
let pm = 180 + phc_int2_ph2
set ok_int2_ph2 = 0
if fc_int2_ph2 > 0 & phc_int2_ph2 < 1e5 & pm > -180 & pm < 180
  set ok_int2_ph2 = 1
  set pm_int2_ph2 = $&pm
  echo "pm_int2_ph2_deg = $&pm"
end
destroy $vplot
destroy $curplot

* integrator 1 common mode
alter vc1 acmag = 1
ac dec 40 10k 2g
let tv = -v(cmo1) / v(cmi1)
set vplot = $curplot
alter vc1 acmag = 0
alter ic1 acmag = 1
ac dec 40 10k 2g
let ti = i(vc1) / (1 - i(vc1))
alter ic1 acmag = 0
let tv = {$vplot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_ph = 180 / pi * cph(loop_gain)
let fc_cm_int1_ph2 = -1
let phc_cm_int1_ph2 = 1e6
meas ac fc_cm_int1_ph2 when loop_db=0 fall=1
meas ac phc_cm_int1_ph2 find loop_ph at=fc_cm_int1_ph2
let pm = 180 + phc_cm_int1_ph2
set ok_cm_int1_ph2 = 0
if fc_cm_int1_ph2 > 0 & phc_cm_int1_ph2 < 1e5 & pm > -180 & pm < 180
  set ok_cm_int1_ph2 = 1
  set pm_cm_int1_ph2 = $&pm
  echo "cm_pm_int1_ph2_deg = $&pm"
end
destroy $vplot
destroy $curplot

* integrator 2 common mode
alter vc2 acmag = 1
ac dec 40 10k 2g
let tv = -v(cmo2) / v(cmi2)
set vplot = $curplot
alter vc2 acmag = 0
alter ic2 acmag = 1
ac dec 40 10k 2g
let ti = i(vc2) / (1 - i(vc2))
alter ic2 acmag = 0
let tv = {$vplot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_ph = 180 / pi * cph(loop_gain)
let fc_cm_int2_ph2 = -1
let phc_cm_int2_ph2 = 1e6
meas ac fc_cm_int2_ph2 when loop_db=0 fall=1
meas ac phc_cm_int2_ph2 find loop_ph at=fc_cm_int2_ph2
let pm = 180 + phc_cm_int2_ph2
set ok_cm_int2_ph2 = 0
if fc_cm_int2_ph2 > 0 & phc_cm_int2_ph2 < 1e5 & pm > -180 & pm < 180
  set ok_cm_int2_ph2 = 1
  set pm_cm_int2_ph2 = $&pm
  echo "cm_pm_int2_ph2_deg = $&pm"
end
destroy $vplot
destroy $curplot

* ======================================================================
* Worst cases
* ======================================================================
if $ok_int1_ph1 = 1 & $ok_int1_ph2 = 1 & $ok_int2_ph1 = 1 & $ok_int2_ph2 = 1
  let worst = $pm_int1_ph1
  if $pm_int1_ph2 < worst
    let worst = $pm_int1_ph2
  end
  if $pm_int2_ph1 < worst
    let worst = $pm_int2_ph1
  end
  if $pm_int2_ph2 < worst
    let worst = $pm_int2_ph2
  end
  echo "pm_deg = $&worst"
end
if $ok_cm_int1_ph1 = 1 & $ok_cm_int1_ph2 = 1 & $ok_cm_int2_ph1 = 1 & $ok_cm_int2_ph2 = 1
  let worst = $pm_cm_int1_ph1
  if $pm_cm_int1_ph2 < worst
    let worst = $pm_cm_int1_ph2
  end
  if $pm_cm_int2_ph1 < worst
    let worst = $pm_cm_int2_ph1
  end
  if $pm_cm_int2_ph2 < worst
    let worst = $pm_cm_int2_ph2
  end
  echo "cm_pm_deg = $&worst"
end
.endc
.end
