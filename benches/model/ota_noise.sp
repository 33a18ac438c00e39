* input-referred noise of OTA1 in phi2

* ----------------------------------------------------------------------
* ota_noise.sp  input-referred noise density of OTA1 in phi2
* ----------------------------------------------------------------------
* The density is integrated to the closed-loop bandwidth of integrator 1
* by the runner. ngspice has no periodic noise analysis, so the sampled
* noise of a charge transfer is an estimate from this open-loop .noise.
* KLU gives wrong .noise results, so this deck asks for Sparse.
.options sparse

Vdd    vdd     0 {vdd}
Vss    vss     0 0
Vcm    vcm_s   0 1.5
Rcm    vcm_s   vcm 50
Iref   vdd     ibias 10u
Rref   vdd     ibias 10meg
Xbias  ibias nbias pbias ncas pcas vdd vss bias

* held in phi2
Vph1   ph1     0 0
Vph1b  ph1b    0 {vdd}
Vph2   ph2     0 {vdd}
Vph2b  ph2b    0 0

Xota   inp vcm outp outn vcm cmo cmo nbias pbias ncas pcas ph1 ph1b ph2 ph2b
+      vdd vss ota

* DC feedback through the choke and the CMFB charge balance, as for the gain
Lfb    outn    inp     1g
Cin    vin     inp     1
Vin    vin     0       0 ac 1
Bcm    cm_dc   0       v = v(nbias) + 0.5 * (v(outp) + v(outn)) - v(vcm)
Rcmfb  cm_dc   cmo     10meg

* load of integrator 1 in phi2
Xci1   sum outn sum vcm sum vcm vss caps_int1
Cxin   sum     vcm     4.8p
Xcs2   vcm outp vcm outn vss vss vss vss vss caps_int2

.control
set num_threads=1
noise v(outp, outn) vin dec 20 1k 1g
rusage all
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc
.end
