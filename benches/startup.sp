* supply ramp to a running modulator

* ----------------------------------------------------------------------
* startup.sp  output common modes and bitstream after the supply ramp
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/sensor_tracking.spice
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

* Below about 1 V of supply the signals are slow enough for 5 ns steps, and
* a latch that regenerates inside one of them stops the run. The step marks
* of the bench sensor hold the step to 2 ns over the first 3 us (supply up
* to 0.89 V at 3.0 V and 1.07 V at 3.6 V), and the marks below to 8 us
* (2.38 V at 3.0 V). At 1.27 V (ss_cold, 4.29 us) the clock generator's
* delay ramp crossed its threshold about 40 ns after a clock edge, past the
* bench sensor's marks, and a 6.3 ns step across it stopped the run. After
* them the 10 ns ceiling of the other decks applies.
Vmarku marku 0 pulse(0 1m 3u 2n 2n 2n 6n 834)
Rmarku marku 0 1meg
.control
set num_threads=1
save vcm bs xdut.v1p xdut.v1n xdut.v2p xdut.v2n
tran 2n 60u 0 10n uic
rusage all

* regular 2 ns grid for the settled samples; a run that stopped early
* leaves the samples out of range, so it gives no figure
let t_end = vecmax(time)
if t_end lt 59.9u
  echo "startup run stopped at $&t_end s"
  quit
end
linearize

* common-mode error of both integrators
let cm1 = abs(0.5 * (v(xdut.v1p) + v(xdut.v1n)) - v(vcm))
let cm2 = abs(0.5 * (v(xdut.v2p) + v(xdut.v2n)) - v(vcm))
let cm_err = cm1 + (cm2 - cm1) * (cm2 gt cm1)

* The common modes are judged at the ends of ph1 and ph2, where the
* switched-capacitor feedback has settled them; between, they jump with
* every charge transfer.
let k_bad = -1
let k = 0
while k < 119
  let n_a = floor((k * 500n + 246n) / 2n + 0.5)
  let n_b = floor((k * 500n + 496n) / 2n + 0.5)
  if cm_err[n_a] gt 0.05 | cm_err[n_b] gt 0.05
    let k_bad = k
  end
  let k = k + 1
end

echo "cm_last_bad_cycle = $&k_bad"

* bitstream after the common modes
let t_bs = -1
if k_bad lt 110
  let t_cm = (k_bad + 1) * 500n
  meas tran t_bs when v(bs)=0.6 cross=1 from=$&t_cm > /dev/null
  if t_bs gt t_cm
    let settle = t_bs * 1e6
    echo "settle_us = $&settle"
  end
end
.endc
.end
