* ----------------------------------------------------------------------
* ota_gain.sp  DC gain of the OTA alone (signoff/ota.toml)
* ----------------------------------------------------------------------
* The first part of benches/ota_ac.sp: the bias cell's netlist, the
* phases held in phi2, the DC loop through a 1 GH choke and the CMFB's
* charge balance through 10 Mohm, and the gain at 1 Hz with balanced
* outputs. There is no load: it does not move the DC gain.
.include build/netlist/ota.spice
.include build/netlist/bias.spice

Vdd    vdd     0 {vdd}
Vddo   vdd     vdd_ota 0
Vss    vss     0 0
Vcm    vcm_s   0 1.5
Rcm    vcm_s   vcm 50
Iref   vdd     ibias 10u
Rref   vdd     ibias 10meg

Vph1   ph1     0 0
Vph1b  ph1b    0 {vdd}
Vph2   ph2     0 {vdd}
Vph2b  ph2b    0 0

Xbias  ibias nbias pbias ncas pcas vdd vss bias
Xota   inp vcm outp outn vcm cmo cmo nbias pbias ncas pcas ph1 ph1b ph2 ph2b
+      vdd_ota vss ota

Lfb    outn    inp     1g
Cin    vin     inp     1
Vin    vin     0       0 ac 1
Bcmfb  cm_dc   0       v = v(nbias) + 0.5 * (v(outp) + v(outn)) - v(vcm)
Rcmfb  cm_dc   cmo     10meg

.control
set num_threads=1
op
let iota = abs(i(vddo)) * 1e3
echo "ota_idd_ma = $&iota"
ac dec 10 1 10
let gain = db(v(outp) - v(outn)) - db(v(inp) - v(vcm))
let g0 = gain[0]
if g0 gt 0 & g0 lt 200
  echo "gain_db = $&g0"
end
.endc
.end
