* ----------------------------------------------------------------------
* ota_loop.sp  integrator loop margins in both clock phases
* ----------------------------------------------------------------------
.include build/netlist/ota.spice
.include build/netlist/bias.spice
.include build/netlist/swtg.spice
.include build/netlist/dac.spice
.include build/netlist/comparator.spice
.include build/netlist/caps_int1.spice
.include build/netlist/caps_int2.spice
.include build/netlist/cap_off.spice
.include build/netlist/cap_eq.spice
.include build/netlist/cap_test.spice
.include $ROOT/spice/inmux.spice

* ======================================================================
* Supplies, references and held phases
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

.param ph1_on = 1
.param ph2_on = 0
Vph1   ph1_s   0 {vdd * ph1_on}
Rph1   ph1_s   ph1 50
Vph1b  ph1b_s  0 {vdd * (1 - ph1_on)}
Rph1b  ph1b_s  ph1b 50
Vph1e  ph1e_s  0 {vdd * ph1_on}
Rph1e  ph1e_s  ph1e 50
Vph1eb ph1eb_s 0 {vdd * (1 - ph1_on)}
Rph1eb ph1eb_s ph1eb 50
Vph2   ph2_s   0 {vdd * ph2_on}
Rph2   ph2_s   ph2 50
Vph2b  ph2b_s  0 {vdd * (1 - ph2_on)}
Rph2b  ph2b_s  ph2b 50
Vph2e  ph2e_s  0 {vdd * ph2_on}
Rph2e  ph2e_s  ph2e 50
Vph2eb ph2eb_s 0 {vdd * (1 - ph2_on)}
Rph2eb ph2eb_s ph2eb 50

* DAC bit high, position 1, test off
Vqb    qb      0 0
Vsel0  sel0    0 {vdd}
Vsel1  sel1    0 0
Vtest  test    0 0

Xbias  ibias nbias pbias ncas pcas vdd vss bias

* ======================================================================
* Input stage, position 1 at mid-scale
* ======================================================================
Vexcp  excp_s  0 1.5
Rexcp  excp_s  excp 50
Vexcn  excn_s  0 1.5
Rexcn  excn_s  excn 50

* sensor C_N + dC/2, pad
Csns   sns     excp 2.25p
Cpsns  sns     vss  0.2p
Rgsns  sns     excp 5meg

* unselected branches
Cref   ref     excp 2p
Cpref  ref     vss  0.2p
Rres   res     excp 636.6k
Cpres  res     vss  0.2p

XIN    sns ref res excp excn xin sum1 sel0 sel1 test ph1e ph1eb ph2e ph2eb
+      vcms vcm vdd vss inmux

* ======================================================================
* Integrator 1, as spice/int1.spice with the loops broken
* ======================================================================
Xota1  a1 vcm o1p o1n vcm cmo1 cmi1 nbias pbias ncas pcas ph1 ph1b ph2 ph2b
+      vdd vss ota
Vt1    a1      sum1 0 ac 0
It1    0       a1   0 ac 0
Vc1    cmi1    cmo1 0 ac 0
Ic1    0       cmi1 0 ac 0

Xcap1  sum1 o1n fba fbb daca dacb vss caps_int1
Xsfa1  fba  vcm  ph1e ph1eb vdd vss swtg
Xsfa2  fba  sum1 ph2e ph2eb vdd vss swtg
Xsfb1  fbb  o2p  ph1  ph1b  vdd vss swtg
Xsfb2  fbb  o2n  ph2  ph2b  vdd vss swtg
Xsda1  daca vcm  ph1e ph1eb vdd vss swtg
Xsda2  daca sum1 ph2e ph2eb vdd vss swtg
Xdac   qb ph1 ph1b ph2 ph2b vrefp vrefn vcm dacb vdd vss dac

Cw1s   sum1    vss  40f
Cw1p   o1p     vss  30f
Cw1n   o1n     vss  30f
Cw1fa  fba     vss  10f
Cw1fb  fbb     vss  20f
Cw1da  daca    vss  10f

* ======================================================================
* Integrator 2, as spice/int2.spice with the loops broken
* ======================================================================
Xota2  a2p a2n o2p o2n vcm cmo2 cmi2 nbias pbias ncas pcas ph1 ph1b ph2 ph2b
+      vdd vss ota
Vt2p   a2p     ip2  0 ac 0
Vt2n   a2n     in2  0 ac 0 180
It2p   0       a2p  0 ac 0
It2n   0       a2n  0 ac 0 180
Vc2    cmi2    cmo2 0 ac 0
Ic2    0       cmi2 0 ac 0

Xcap2  s2pa s2pb s2na s2nb ip2 o2n in2 o2p vss caps_int2
Xspa1  s2pa vcm  ph2e ph2eb vdd vss swtg
Xspa2  s2pa ip2  ph1  ph1b  vdd vss swtg
Xspb1  s2pb o1n  ph2  ph2b  vdd vss swtg
Xspb2  s2pb vcm  ph1e ph1eb vdd vss swtg
Xsna1  s2na vcm  ph2  ph2b  vdd vss swtg
Xsna2  s2na in2  ph1e ph1eb vdd vss swtg
Xsnb1  s2nb vcm  ph2  ph2b  vdd vss swtg
Xsnb2  s2nb o1n  ph1  ph1b  vdd vss swtg
Xcmp   o2p o2n ph1b bit bitb vdd vss comparator

Cw2ip  ip2     vss  20f
Cw2in  in2     vss  20f
Cw2p   o2p     vss  30f
Cw2n   o2n     vss  30f
Cw2pa  s2pa    vss  10f
Cw2na  s2na    vss  10f
Cw2pb  s2pb    vss  10f
Cw2nb  s2nb    vss  10f

* ======================================================================
* DC operating point
* ======================================================================
* Summing nodes and CMFB outputs have no DC path in a held phase. 10 Mohm
* paths set them and leave the loops alone near crossover. The feedback
* resistors put the outputs at vcm, and each CMFB output is pulled to the
* charge balance of its capacitors (cmo - nbias equal to the output common
* mode less vcm).
Rdc1   o1n     sum1 10meg
Rdc2p  o2n     ip2  10meg
Rdc2n  o2p     in2  10meg
Bcm1   cm1_dc  0    v = v(nbias) + 0.5 * (v(o1p) + v(o1n)) - v(vcm)
Rcm1   cm1_dc  cmo1 10meg
Bcm2   cm2_dc  0    v = v(nbias) + 0.5 * (v(o2p) + v(o2n)) - v(vcm)
Rcm2   cm2_dc  cmo2 10meg

.control
set num_threads=1

* margins of int1, int2, int1 CM and int2 CM, phi1 first
let pms = vector(8)
let fcs = vector(8)
let oks = vector(8) * 0

* Each loop is opened at a series source on the OTA side (loop input a,
* returned node b). Voltage and current injection are combined after
* Middlebrook, because the OTA gates and the CMFB capacitors load the break
* about as much as the network drives it.
foreach phase 1 2
  if $phase eq 1
    alterparam ph1_on = 1
    alterparam ph2_on = 0
  else
    alterparam ph1_on = 0
    alterparam ph2_on = 1
  end
  reset
  let base = 4 * ($phase - 1)

  * integrator 1 differential
  alter vt1 acmag = 1
  ac dec 40 10k 2g
  let tv = -v(sum1) / v(a1)
  set vplot = $curplot
  alter vt1 acmag = 0
  alter it1 acmag = 1
  ac dec 40 10k 2g
  alter it1 acmag = 0
  let ti = i(vt1) / (1 - i(vt1))
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  let fc = -1
  let phc = 1e6
  meas ac fc when loop_db=0 fall=1 > /dev/null
  meas ac phc find loop_ph at=fc > /dev/null
  if fc gt 0 & phc lt 1e5
    let oks[base] = 1
    let pms[base] = 180 + phc
    let fcs[base] = fc / 1e6
  end
  destroy $vplot
  destroy $curplot

  * integrator 2 differential
  alter vt2p acmag = 1
  alter vt2n acmag = 1
  ac dec 40 10k 2g
  let tv = -(v(ip2) - v(in2)) / (v(a2p) - v(a2n))
  set vplot = $curplot
  alter vt2p acmag = 0
  alter vt2n acmag = 0
  alter it2p acmag = 1
  alter it2n acmag = 1
  ac dec 40 10k 2g
  alter it2p acmag = 0
  alter it2n acmag = 0
  let ti = (i(vt2p) - i(vt2n)) / (2 - i(vt2p) + i(vt2n))
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  let fc = -1
  let phc = 1e6
  meas ac fc when loop_db=0 fall=1 > /dev/null
  meas ac phc find loop_ph at=fc > /dev/null
  if fc gt 0 & phc lt 1e5
    let oks[base + 1] = 1
    let pms[base + 1] = 180 + phc
    let fcs[base + 1] = fc / 1e6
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
  alter ic1 acmag = 0
  let ti = i(vc1) / (1 - i(vc1))
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  let fc = -1
  let phc = 1e6
  meas ac fc when loop_db=0 fall=1 > /dev/null
  meas ac phc find loop_ph at=fc > /dev/null
  if fc gt 0 & phc lt 1e5
    let oks[base + 2] = 1
    let pms[base + 2] = 180 + phc
    let fcs[base + 2] = fc / 1e6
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
  alter ic2 acmag = 0
  let ti = i(vc2) / (1 - i(vc2))
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  let fc = -1
  let phc = 1e6
  meas ac fc when loop_db=0 fall=1 > /dev/null
  meas ac phc find loop_ph at=fc > /dev/null
  if fc gt 0 & phc lt 1e5
    let oks[base + 3] = 1
    let pms[base + 3] = 180 + phc
    let fcs[base + 3] = fc / 1e6
  end
  destroy $vplot
  destroy $curplot
end

* ======================================================================
* Figures
* ======================================================================
let k = 0
foreach name pm_int1_ph1_deg pm_int2_ph1_deg cm_pm_int1_ph1_deg cm_pm_int2_ph1_deg
+ pm_int1_ph2_deg pm_int2_ph2_deg cm_pm_int1_ph2_deg cm_pm_int2_ph2_deg
  if oks[k] eq 1
    let value = pms[k]
    echo "$name = $&value"
  end
  let k = k + 1
end
let k = 0
foreach name fc_int1_ph1_mhz fc_int2_ph1_mhz fc_cm_int1_ph1_mhz fc_cm_int2_ph1_mhz
+ fc_int1_ph2_mhz fc_int2_ph2_mhz fc_cm_int1_ph2_mhz fc_cm_int2_ph2_mhz
  if oks[k] eq 1
    let value = fcs[k]
    echo "$name = $&value"
  end
  let k = k + 1
end

* lowest of the four states, only when all four were measured
let dm = 1e6
let cm = 1e6
let k = 0
while k lt 8
  if k eq 2 | k eq 3 | k eq 6 | k eq 7
    if pms[k] lt cm
      let cm = pms[k]
    end
  else
    if pms[k] lt dm
      let dm = pms[k]
    end
  end
  let k = k + 1
end
if oks[0] + oks[1] + oks[4] + oks[5] eq 4
  echo "pm_deg = $&dm"
end
if oks[2] + oks[3] + oks[6] + oks[7] eq 4
  echo "cm_pm_deg = $&cm"
end
.endc
.end
