* supply ramp to a running modulator

* ----------------------------------------------------------------------
* startup.sp  output common modes and bitstream after the supply ramp
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/elebpsd.spice
.param supply_start = 0

* position 1 at mid-scale, test off
.param dc = 0.5
Vsel1 sel1_s 0 0
Rsel1 sel1_s sel1 50
Vsel0 sel0_s 0 {vdd}
Rsel0 sel0_s sel0 50
Vtest test_s 0 0
Rtest test_s test 50

XDUT vdd vss vddd clk excp excn sns ref res vrefp vrefn vcm vcms ibias
+ sel1 sel0 test bs bsclk elebpsd

* decimator input load
Cbs bs 0 20f

.control
set num_threads=1
save vcm bs xdut.v1p xdut.v1n xdut.v2p xdut.v2n
tran 2n 60u 0 10n uic

* common-mode error of both integrators
let cm1 = abs(0.5 * (v(xdut.v1p) + v(xdut.v1n)) - v(vcm))
let cm2 = abs(0.5 * (v(xdut.v2p) + v(xdut.v2n)) - v(vcm))
let cm_err = cm1 + (cm2 - cm1) * (cm2 gt cm1)
let t_cm = -1
let t_bs = -1
meas tran t_cm when cm_err=0.05 fall=last > /dev/null
let cm_end = cm_err[length(cm_err) - 1]
if t_cm gt 0 & cm_end lt 0.05
  meas tran t_bs when v(bs)=0.6 cross=1 from=$&t_cm > /dev/null
  if t_bs gt t_cm
    let settle = t_bs * 1e6
    echo "settle_us = $&settle"
  end
end
.endc
.end
