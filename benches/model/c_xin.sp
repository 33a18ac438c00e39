* sense-node capacitance of the chip in each position

* ----------------------------------------------------------------------
* c_xin.sp  C_xin of positions 0 to 3 with open sense pins
* ----------------------------------------------------------------------
* Only the chip's part is read: the sense pins carry no sensor and no pad,
* and the model adds both for the selected pin. xin and the summing-node
* side of the transfer switch are driven together, as in the phi2 state.
.include $ROOT/spice/inmux.spice

.param psel0 = 0
.param psel1 = 0

* ======================================================================
* Supplies, references and phases held in phi2
* ======================================================================
Vdd    vdd     0 {vdd}
Vss    vss     0 0
Vcm    vcm_s   0 1.5
Rcm    vcm_s   vcm 50
Vcms   vcms_s  0 1.5
Rcms   vcms_s  vcms 50
Vexcp  excp_s  0 1.5
Rexcp  excp_s  excp 50
Vexcn  excn_s  0 1.5
Rexcn  excn_s  excn 50

Vph1e  ph1e_s  0 0
Rph1e  ph1e_s  ph1e 50
Vph1eb ph1eb_s 0 {vdd}
Rph1eb ph1eb_s ph1eb 50
Vph2e  ph2e_s  0 {vdd}
Rph2e  ph2e_s  ph2e 50
Vph2eb ph2eb_s 0 0
Rph2eb ph2eb_s ph2eb 50

Vsel0  sel0    0 {vdd * psel0}
Vsel1  sel1    0 {vdd * psel1}
Vtest  test    0 0

* integrator virtual ground stand-in, AC drive
Vsum   sum_s   0 1.5 ac 1
Rsum   sum_s   sum 10

* ======================================================================
* Device under test, sense pins open
* ======================================================================
XIN    sns ref res excp excn xin sum sel0 sel1 test ph1e ph1eb ph2e ph2eb
+      vcms vcm vdd vss inmux

.control
set num_threads=1
let omega = 2 * pi * 500k
let cxin  = vector(4)
let iters = 0

foreach pos 0 1 2 3
  if $pos = 0
    alterparam psel0 = 0
    alterparam psel1 = 0
  end
  if $pos = 1
    alterparam psel0 = 1
    alterparam psel1 = 0
  end
  if $pos = 2
    alterparam psel0 = 0
    alterparam psel1 = 1
  end
  if $pos = 3
    alterparam psel0 = 1
    alterparam psel1 = 1
  end
  reset
  ac lin 1 500k 500k
  let cxin[$pos] = -imag(i(vsum)) / omega
  rusage all
  destroy all
end

* ======================================================================
* Figures
* ======================================================================
let c0 = cxin[0]
let c1 = cxin[1]
let c2 = cxin[2]
let c3 = cxin[3]
echo "c_xin_pos0_f = $&c0"
echo "c_xin_pos1_f = $&c1"
echo "c_xin_pos2_f = $&c2"
echo "c_xin_pos3_f = $&c3"
.endc
.end
