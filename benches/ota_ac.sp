* OTA open-loop differential gain with the integrator 1 load

* ----------------------------------------------------------------------
* ota_ac.sp  OTA open-loop gain, bandwidth and phase
* ----------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/netlist/ota.spice
.include build/netlist/bias.spice
.include build/netlist/swtg.spice
.include build/netlist/caps_int1.spice
.include build/netlist/caps_int2.spice
.include build/netlist/cap_eq.spice

* supplies and references
Vdd   vdd    0 {vdd}
Vss   vss    0 0
Vcms  vcm_s  0 1.5
Rcm   vcm_s  vcm 50
Iref  vdd    ibias 10u
Rref  vdd    ibias 10meg

* phases held in phi2, the transfer state of integrator 1
Vph1  ph1    0 0
Vph1b ph1b   0 {vdd}
Vph2  ph2    0 {vdd}
Vph2b ph2b   0 0

* device under test
Xbias ibias nbias pbias ncas pcas vdd vss bias
Xota  inp vcm outp outn vcm cmo cmo nbias pbias ncas pcas ph1 ph1b ph2 ph2b vdd vss ota

* DC operating point
* A 1 GH inductor closes outn to inp at DC only, so the outputs sit at vcm
* while the loop is open above a few hertz. The switched-capacitor CMFB has
* no DC path in a held phase, so its charge balance (cmo - nbias equal to the
* output common mode less vcm) is imposed through 10 Mohm.
Lfb   outn   inp 1g
Cin   vin    inp 1
Vin   vin    0 dc 0 ac 1
Bcmfb cm_dc  0 v = v(nbias) + 0.5 * (v(outp) + v(outn)) - v(vcm)
Rcmfb cm_dc  cmo 10meg

* integrator 1 load in phi2
* C_I1 in series with the summing node (C_fb, C_dac and the sensor branch)
Xci1  sum    outn   sum_fb vcm sum_dac vcm vss caps_int1
Xsw1  sum    xin    ph2 ph2b vdd vss swtg
Xsw2  sum    xin    ph2 ph2b vdd vss swtg
Xsw3  sum    xin    ph2 ph2b vdd vss swtg
Xsw4  sum    xin    ph2 ph2b vdd vss swtg
Xceq  xin    vcm    cap_eq
Rsum  sum    vcm    10meg
Xswf  sum    sum_fb ph2 ph2b vdd vss swtg
Xswd  sum    sum_dac ph2 ph2b vdd vss swtg
* C_s2 of integrator 2 on both outputs
Xci2  outp   s2p_bot outn s2n_bot vss vss vss vss vss caps_int2
Vs2p  s2p_bot vcm 0
Vs2n  s2n_bot vcm 0

.control
set num_threads=1
op
let vout_cm = 0.5 * (v(outp) + v(outn))
let cm_error = abs(vout_cm - 1.5)
echo "output_cm_v = $&vout_cm"

ac dec 20 1 1g
let gain = db(v(outp) - v(outn)) - db(v(inp))
let phase = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_low find gain at=10
meas ac f_unity when gain=0 fall=1
meas ac ph_unity find phase at=f_unity

if gain_low > 0
  echo "gain_db = $&gain_low"
end
if f_unity > 0
  let gbw = f_unity / 1e6
  let pm = 180 + ph_unity
  echo "gbw_mhz = $&gbw"
  echo "open_loop_pm_deg = $&pm"
end
.endc
.end
