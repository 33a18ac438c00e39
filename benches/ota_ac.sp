* ----------------------------------------------------------------------
* ota_ac.sp  OTA open-loop gain, bandwidth and swing
* ----------------------------------------------------------------------
.include build/netlist/ota.spice
.include build/netlist/bias.spice
.include build/netlist/caps_int1.spice
.include build/netlist/caps_int2.spice

* ======================================================================
* Supplies, references and phases
* ======================================================================
Vdd    vdd     0 {vdd}
Vddo   vdd     vdd_ota 0
Vss    vss     0 0
Vcm    vcm_s   0 1.5
Rcm    vcm_s   vcm 50
Iref   vdd     ibias 10u
Rref   vdd     ibias 10meg

* held in phi2, the transfer phase of integrator 1
Vph1   ph1     0 0
Vph1b  ph1b    0 {vdd}
Vph2   ph2     0 {vdd}
Vph2b  ph2b    0 0

* ======================================================================
* Device under test
* ======================================================================
Xbias  ibias nbias pbias ncas pcas vdd vss bias
Xota   inp vcm outp outn vcm cmo cmo nbias pbias ncas pcas ph1 ph1b ph2 ph2b
+      vdd_ota vss ota

* DC feedback
* The 1 GH choke closes outn onto inp at DC only, so the loop is open above
* a few hertz. Voff in series moves both outputs by -/+ Voff for the swing
* check. The CMFB has no DC path in a held phase, so its charge balance
* (cmo - nbias equal to the output common mode less vcm) comes in through
* 10 Mohm.
Lfb    outn    fb      1g
Voff   fb      inp     0
Cin    vin     inp     1
Vin    vin     0       0 ac 1
Bcmfb  cm_dc   0       v = v(nbias) + 0.5 * (v(outp) + v(outn)) - v(vcm)
Rcmfb  cm_dc   cmo     10meg

* ======================================================================
* Load of integrator 1 in phi2
* ======================================================================
* C_I1 from outn to the summing node, which holds C_fb, C_dac and position 1
* at mid-scale with its pins and switches
Xci1   sum outn sum vcm sum vcm vss caps_int1
Cxin   sum     vcm     4.8p

* C_s2 of integrator 2 on both outputs
Xcs2   vcm outp vcm outn vss vss vss vss vss caps_int2

.control
set num_threads=1
let gains = vector(3) * 0
let idd = 0

* ======================================================================
* Balanced outputs, then outn at vcm + 0.8 V and vcm - 0.8 V
* ======================================================================
let k = 0
while k lt 3
  if k eq 1
    alter voff = 0.8
  end
  if k eq 2
    alter voff = -0.8
  end
  op
  if k eq 0
    let idd = i(vddo)
  end
  ac dec 10 1 10
  let gain = db(v(outp) - v(outn)) - db(v(inp) - v(vcm))
  let gains[k] = gain[0]
  if k eq 0
    ac dec 20 1k 2g
    let gain = db(v(outp) - v(outn)) - db(v(inp) - v(vcm))
    let phase = 180 / pi * cph(v(outp) - v(outn))
    let f_unity = -1
    let ph_unity = 1e6
    meas ac f_unity when gain=0 fall=1 > /dev/null
    meas ac ph_unity find phase at=f_unity > /dev/null
    if f_unity gt 0 & ph_unity lt 1e5
      let gbw = f_unity / 1e6
      echo "gbw_mhz = $&gbw"
    end
  end
  let k = k + 1
end

* ======================================================================
* Figures
* ======================================================================
let iota = abs(idd) * 1e3
echo "ota_idd_ma = $&iota"
if gains[0] gt 0 & gains[0] lt 200
  let g0 = gains[0]
  echo "gain_db = $&g0"
end
if gains[1] gt 0 & gains[2] gt 0
  let gsw = gains[1]
  if gains[2] lt gsw
    let gsw = gains[2]
  end
  echo "gain_swing_db = $&gsw"
end
.endc
.end
