* lshift delay and output levels into 20 fF

* ----------------------------------------------------------------------
* lshift.sp  delay and levels from vdd to vddd
* ----------------------------------------------------------------------
.csparam vdd={vdd}
.csparam vddd={vddd}

* supplies
Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}
Vss   vss  0 0

* input at vdd level through 50 ohm
Vin in_src 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
Rin in_src in 50

* device under test, bridge input and wire load
Xls in out vdd vddd vss lshift
Cout out 0 20f

.control
set num_threads=1
save in out
tran 0.1n 1.1u
let half = vdd / 2
let halfd = vddd / 2

meas tran tin_r  when v(in)=half rise=2
meas tran tout_r when v(out)=halfd rise=2
meas tran tin_f  when v(in)=half fall=2
meas tran tout_f when v(out)=halfd fall=2
meas tran vhigh  find v(out) at=840n
meas tran vlow   find v(out) at=1090n

if tout_r > 0 and tout_f > 0
  let delay_r = (tout_r - tin_r) * 1e9
  let delay_f = (tout_f - tin_f) * 1e9
  let delay_worst = max(delay_r, delay_f)
  let high_drop = (vddd - vhigh) * 1e3
  let low_mv = vlow * 1e3
  echo "delay_rise_ns = $&delay_r"
  echo "delay_fall_ns = $&delay_f"
  echo "delay_worst_ns = $&delay_worst"
  echo "out_high_below_vddd_mv = $&high_drop"
  echo "out_low_mv = $&low_mv"
end
.endc
.end
