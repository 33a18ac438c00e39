* caps_int1 plate ratios by charge transfer into a held summing node

* ----------------------------------------------------------------------
* caps_int1.sp  C_fb/C_I1 and C_dac/C_I1 from charge steps
* ----------------------------------------------------------------------
* The three top plates share one summing node, as in ph2, held at 0 V by
* an ideal charge amplifier, so only the capacitance from each stepped
* bottom plate to that node counts. The charge is read from the amplifier
* output after each step has settled, which holds for any integration
* method because the summing node carries capacitors only.

* charge amplifier, 10 pF and a gain of 1e9, with a DC path of 1 Tohm
* (10 s) for the operating point
Eamp  out 0 0 sum 1e9
Cint  out sum 10p
Rdc   out sum 1t

* bottom plates stepped by 1 V one after the other
Vci   ci  0 pwl(0 0 10n 0 12n 1)
Vfb   fb  0 pwl(0 0 30n 0 32n 1)
Vdac  dac 0 pwl(0 0 50n 0 52n 1)

Xdut sum ci sum fb sum dac 0 caps_int1

* a second copy in ph1, with the C_fb and C_dac top plates held apart from
* the summing node, gives the coupling of their bottom plates into it
Eamp1  out1 0 0 sum1 1e9
Cint1  out1 sum1 10p
Rdc1   out1 sum1 1t
Vfbt   fbt  0 0
Vdact  dact 0 0
Xph1 sum1 0 fbt fb dact dac 0 caps_int1

.control
set num_threads=1
tran 20p 70n
meas tran v_start find v(out) at=5n
meas tran v_ci    find v(out) at=25n
meas tran v_fb    find v(out) at=45n
meas tran v_dac   find v(out) at=65n
meas tran w_fb0   find v(out1) at=25n
meas tran w_fb1   find v(out1) at=45n
meas tran w_dac1  find v(out1) at=65n
let q_ci  = v_start - v_ci
let q_fb  = v_ci - v_fb
let q_dac = v_fb - v_dac
if q_ci > 0
  let fb_ratio  = q_fb / q_ci
  let dac_ratio = q_dac / q_ci
  let fb_err    = 100 * (fb_ratio / 0.5 - 1)
  let dac_err   = 100 * (dac_ratio / 0.2 - 1)
  let c_i1      = q_ci * 10
  echo "c_i1_pf = $&c_i1"
  echo "fb_ratio = $&fb_ratio"
  echo "fb_err_pct = $&fb_err"
  echo "dac_ratio = $&dac_ratio"
  echo "dac_err_pct = $&dac_err"
  let fb_ph1  = (w_fb0 - w_fb1) * 1e4
  let dac_ph1 = (w_fb1 - w_dac1) * 1e4
  echo "fb_ph1_ff = $&fb_ph1"
  echo "dac_ph1_ff = $&dac_ph1"
end
.endc
.end
