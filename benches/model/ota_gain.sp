* OTA DC gain at the operating points of both integrators

* ----------------------------------------------------------------------
* ota_gain.sp  DC gain of OTA1 in phi2 and OTA2 in phi1
* ----------------------------------------------------------------------
Vdd    vdd     0 {vdd}
Vss    vss     0 0
Vcm    vcm_s   0 1.5
Rcm    vcm_s   vcm 50
Iref   vdd     ibias 10u
Rref   vdd     ibias 10meg
Xbias  ibias nbias pbias ncas pcas vdd vss bias

* ======================================================================
* OTA1 held in phi2, the transfer phase of integrator 1
* ======================================================================
Vph1a  ph1a    0 0
Vph1ba ph1ba   0 {vdd}
Vph2a  ph2a    0 {vdd}
Vph2ba ph2ba   0 0

Xota1  inp1 vcm outp1 outn1 vcm cmo1 cmo1 nbias pbias ncas pcas ph1a ph1ba ph2a ph2ba
+      vdd vss ota

* The 1 GH choke closes outn onto inp at DC only, and the CMFB charge
* balance comes in through 10 Mohm, as in the open-loop OTA bench.
Lfb1   outn1   inp1    1g
Cin1   vin     inp1    1
Vin    vin     0       0 ac 1
Bcm1   cm1_dc  0       v = v(nbias) + 0.5 * (v(outp1) + v(outn1)) - v(vcm)
Rcm1   cm1_dc  cmo1    10meg

* C_I1 from outn to the summing node with C_fb, C_dac and position 1
Xci1   sum1 outn1 sum1 vcm sum1 vcm vss caps_int1
Cxin1  sum1    vcm     4.8p
Xcs21  vcm outp1 vcm outn1 vss vss vss vss vss caps_int2

* ======================================================================
* OTA2 held in phi1, the transfer phase of integrator 2
* ======================================================================
Vph1c  ph1c    0 {vdd}
Vph1bc ph1bc   0 0
Vph2c  ph2c    0 0
Vph2bc ph2bc   0 {vdd}

Xota2  inp2 vcm outp2 outn2 vcm cmo2 cmo2 nbias pbias ncas pcas ph1c ph1bc ph2c ph2bc
+      vdd vss ota

Lfb2   outn2   inp2    1g
Cin2   vin     inp2    1
Bcm2   cm2_dc  0       v = v(nbias) + 0.5 * (v(outp2) + v(outn2)) - v(vcm)
Rcm2   cm2_dc  cmo2    10meg

* C_I2 from each output to a side of C_s2, C_fb of integrator 1 on outp
Xc2    c2p vcm c2n vcm c2p outn2 c2n outp2 vss caps_int2
Xcfb2  vcm vcm vcm outp2 vcm vcm vss caps_int1

.control
set num_threads=1
ac lin 1 1 1
let gain1 = db(v(outp1) - v(outn1)) - db(v(inp1) - v(vcm))
let gain2 = db(v(outp2) - v(outn2)) - db(v(inp2) - v(vcm))
rusage all

* ======================================================================
* Figures
* ======================================================================
let g1 = gain1
let g2 = gain2
echo "ota1_gain_db = $&g1"
echo "ota2_gain_db = $&g2"
.endc
.end
