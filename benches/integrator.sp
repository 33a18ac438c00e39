* ----------------------------------------------------------------------
* integrator.sp  integrator 1 settling after the largest loop step
* ----------------------------------------------------------------------
.include build/netlist/ota.spice
.include build/netlist/bias.spice
.include build/netlist/swtg.spice
.include build/netlist/dac.spice
.include build/netlist/clkgen.spice
.include build/netlist/caps_int1.spice
.include build/netlist/caps_int2.spice
.include build/netlist/cap_off.spice
.include build/netlist/cap_eq.spice
.include build/netlist/cap_test.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice

* ======================================================================
* Loop step
* ======================================================================
* Cycle 0 moves v1 down by 2.3 Q_FS. After it the steps alternate between
* +4.6 and -4.6 Q_FS (DAC 1, C_fb 3.25, branch 0.35), so v1 swings between
* -2.3 and +2.3 Q_FS. Sources change in phi1, where cycle k starts at the
* clock rise k x 500 ns, and phi2 begins about 260 ns later.
.param exc_step = 0.764
.param v2_step  = 1.3
.param v2_first = 0.52

* DAC bit, low in even cycles
Vqb    qb_s    0 pulse({vdd} 0 550n 2n 2n 498n 1u)
Rqb    qb_s    qb 50

* integrator 2 outputs, changed in phi1, with a smaller first step
Vv2p   v2p_a   0 pulse({1.5 + v2_step / 2} {1.5 - v2_step / 2} 550n 2n 2n 498n 1u)
Vv2pf  v2p_s   v2p_a pwl(0 {(v2_first - v2_step) / 2} 550n {(v2_first - v2_step) / 2} 552n 0)
Rv2p   v2p_s   v2p 50
Vv2n   v2n_a   0 pulse({1.5 - v2_step / 2} {1.5 + v2_step / 2} 550n 2n 2n 498n 1u)
Vv2nf  v2n_s   v2n_a pwl(0 {(v2_step - v2_first) / 2} 550n {(v2_step - v2_first) / 2} 552n 0)
Rv2n   v2n_s   v2n 50

* The excitation steps just after phi2 rises instead of following a sine, so
* the branch charge arrives at once and the output has a final value to
* settle to. Its first edge is in cycle 1.
Vexcp  excp_s  0 pulse({1.5 - exc_step / 2} {1.5 + exc_step / 2} 762n 2n 2n 498n 1u)
Rexcp  excp_s  excp 50
Vexcn  excn_s  0 pulse({1.5 + exc_step / 2} {1.5 - exc_step / 2} 762n 2n 2n 498n 1u)
Rexcn  excn_s  excn 50

* ======================================================================
* Input stage, position 1 at full scale
* ======================================================================
Vsel0  sel0    0 {vdd}
Vsel1  sel1    0 0
Vtest  test    0 0

* sensor C_N + dC, pad
Csns   sns     excp 2.5p
Cpsns  sns     vss  0.2p

* unselected branches
Cref   ref     excp 2p
Cpref  ref     vss  0.2p
Rres   res     excp 636.6k
Cpres  res     vss  0.2p

XIN    sns ref res excp excn xin sum sel0 sel1 test ph1 ph1b ph2 ph2b
+      vcms vcm vdd vss inmux

* ======================================================================
* Integrator 1
* ======================================================================
XCLK   clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen
XBIAS  ibias nbias pbias ncas pcas vdd vss bias
XINT1  sum v1p v1n v2p v2n qb vrefp vrefn vcm nbias pbias ncas pcas
+      ph1 ph1b ph2 ph2b ph1e ph1eb vdd vss int1

.include $ROOT/benches/int1_stage.spice

.control
set num_threads=1
save v1p v1n ph2 ph2e vdd
tran 0.5n 3.02u

let vhalf = v(vdd)[0] / 2
let v1d = v(v1p) - v(v1n)
let settle = vector(2)
let finals = vector(2)
let oks = vector(2) * 0

* ======================================================================
* Cycles 4 (down) and 5 (up)
* ======================================================================
* The final value is taken 1 ns before ph2e falls, where integrator 2 takes
* its sample, because the opening C_s2 switch kicks v1 after that.
let j = 0
while j lt 2
  let t_rise = -1
  let t_fall = -1
  let t_last = -1
  let v_end = 1e6
  if j eq 0
    meas tran t_rise when v(ph2)=vhalf rise=5 > /dev/null
    meas tran t_fall when v(ph2e)=vhalf fall=6 > /dev/null
  else
    meas tran t_rise when v(ph2)=vhalf rise=6 > /dev/null
    meas tran t_fall when v(ph2e)=vhalf fall=7 > /dev/null
  end
  if t_rise gt 0 & t_fall gt t_rise
    let t_end = t_fall - 1n
    meas tran v_end find v1d at=t_end > /dev/null
    if abs(v_end) lt 3
      let err = abs(v1d - v_end)
      let band = 1e-3 * abs(v_end)
      meas tran t_last when err=band cross=LAST from=t_rise to=t_end > /dev/null
      if t_last gt t_rise
        let settle[j] = (t_last - t_rise) * 1e9
        let finals[j] = v_end
        let oks[j] = 1
      end
    end
  end
  let j = j + 1
end

* ======================================================================
* Figures
* ======================================================================
if oks[0] eq 1
  let value = settle[0]
  echo "settle_down_ns = $&value"
  let value = finals[0]
  echo "v1_low_v = $&value"
end
if oks[1] eq 1
  let value = settle[1]
  echo "settle_up_ns = $&value"
  let value = finals[1]
  echo "v1_high_v = $&value"
end
if oks[0] + oks[1] eq 2
  let worst = settle[0]
  if settle[1] gt worst
    let worst = settle[1]
  end
  echo "settle_ns = $&worst"
end
.endc
.end
