* input stage with the bench sensor, summing node held at vcm

* ----------------------------------------------------------------------
* inmux.sp  sense-node capacitance, R_on and charge per position
* ----------------------------------------------------------------------
.include build/netlist/swtg.spice
.include build/netlist/clkgen.spice
.include build/netlist/cap_off.spice
.include build/netlist/cap_eq.spice
.include build/netlist/cap_test.spice
.include $ROOT/spice/inmux.spice
* sensor at mid-scale dC, supplies up from the start
.param dc = 0.5
.param supply_start = 1
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/sensor_tracking.spice

.param psel0 = 0
.param psel1 = 0
.param ptest = 0

* ======================================================================
* stimulus
* ======================================================================
Vsel0  sel0  0  {vdd * psel0}
Vsel1  sel1  0  {vdd * psel1}
Vtest  test  0  {vdd * ptest}

* the bias pin has no cell on this bench
Ribl   ibias vss 10k

* integrator virtual ground stand-in, AC drive for C_xin
Vsum   sum_src 0  1.5 ac 1
Rsum   sum_src sum  10

* test current into xin for R_on
Ixin   0  xin  0

* ======================================================================
* device under test
* ======================================================================
XCLK   clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen
XIN    sns ref res excp excn xin sum sel0 sel1 test ph1e ph1eb ph2e ph2eb
+      vcms vcm vdd vss inmux

.control
set num_threads=1
let omega  = 2 * pi * 500e3
let cxin   = vector(4)
let zre    = vector(4)
let zim    = vector(4)
let okpos  = vector(4) * 0
let state  = vector(2)

* ======================================================================
* runs 0 to 3: the four positions with the sensing branch at mid-scale;
* runs 4 and 5: the resistor position with the unselected sensing branch
* at dC 0 and at full scale
* ======================================================================
let z3re = vector(2)
let z3im = vector(2)
let okend = vector(2) * 0
foreach run 0 1 2 3 4 5
  set pos = $run
  alterparam dc = 0.5
  if $run = 4
    set pos = 3
    alterparam dc = 0
  end
  if $run = 5
    set pos = 3
    alterparam dc = 1
  end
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

  if $run lt 4
    * phase state of the operating point
    op
    let state[0] = v(ph2e) gt 0.9 * v(vdd) & v(ph1e) lt 0.1 * v(vdd)

    * R_on from xin to sum, phi2 state
    if $pos = 0
      let state[1] = v(xin) - v(sum)
      alter ixin = 100u
      op
      let ron = (v(xin) - v(sum) - state[1]) / 100u
      alter ixin = 0
      if state[0] & ron gt 1 & ron lt 1e4
        echo "ron_xin_ohm = $&ron"
      else
        echo "inmux: R_on measurement invalid"
      end
    end

    * C_xin in the phi2 state, xin and sum driven together through Vsum
    ac lin 1 500k 500k
    let cxin[$pos] = -imag(i(vsum)) / omega
  end

  * charge into sum in each phi2 window of cycles 4 to 7
  save vsum#branch
  tran 1n 4u
  meas tran q4 integ i(vsum) from=2.25u to=2.5u > /dev/null
  meas tran q5 integ i(vsum) from=2.75u to=3.0u > /dev/null
  meas tran q6 integ i(vsum) from=3.25u to=3.5u > /dev/null
  meas tran q7 integ i(vsum) from=3.75u to=4.0u > /dev/null
  let qsum = abs(q4) + abs(q5) + abs(q6) + abs(q7)

  if $run lt 4
    if state[0] & qsum gt 0
      let okpos[$pos] = 1
      let zre[$pos] = (q4 - q6) / 2
      let zim[$pos] = (q7 - q5) / 2
      let q4pc = q4 * 1e12
      let q5pc = q5 * 1e12
      let q6pc = q6 * 1e12
      let q7pc = q7 * 1e12
      echo "q_pos{$pos}_w0_pc = $&q4pc"
      echo "q_pos{$pos}_w1_pc = $&q5pc"
      echo "q_pos{$pos}_w2_pc = $&q6pc"
      echo "q_pos{$pos}_w3_pc = $&q7pc"
    else
      echo "inmux: position $pos has no valid phase state or charge"
    end
  else
    if qsum gt 0
      let okend[$run - 4] = 1
      let z3re[$run - 4] = (q4 - q6) / 2
      let z3im[$run - 4] = (q7 - q5) / 2
    else
      echo "inmux: resistor position in run $run has no charge"
    end
  end
  destroy all
end

* ======================================================================
* figures
* ======================================================================

* sense-node capacitance
let cxinpf = cxin * 1e12
if okpos[0] & okpos[1] & okpos[2] & okpos[3] & vecmin(cxinpf) gt 1 & vecmax(cxinpf) lt 10
  let c0 = cxinpf[0]
  let c1 = cxinpf[1]
  let c2 = cxinpf[2]
  let c3 = cxinpf[3]
  let cspread = vecmax(cxinpf) - vecmin(cxinpf)
  echo "c_xin_pos0_pf = $&c0"
  echo "c_xin_pos1_pf = $&c1"
  echo "c_xin_pos2_pf = $&c2"
  echo "c_xin_pos3_pf = $&c3"
  echo "c_xin_spread_pf = $&cspread"
  let c31 = c3 - c1
  echo "c_xin_pos3_less_pos1_pf = $&c31"
else
  echo "inmux: C_xin measurement invalid"
end

* host ratio (u1 - u2) / u3 = R (dG + j w dC)
let are = zre[1] - zre[2]
let aim = zim[1] - zim[2]
let bre = zre[3]
let bim = zim[3]
let bmag = bre * bre + bim * bim
if okpos[1] & okpos[2] & okpos[3] & bmag gt 0
  let ratiore = (are * bre + aim * bim) / bmag
  let ratioim = (aim * bre - are * bim) / bmag
  echo "ratio_re = $&ratiore"
  echo "ratio_im = $&ratioim"
else
  echo "inmux: ratio invalid"
end

* u3 against the unselected sensing branch, in % of the resistor word
if okpos[3] & okend[0] & okend[1] & bmag gt 0
  let dre = z3re[1] - z3re[0]
  let dim = z3im[1] - z3im[0]
  let u3move = sqrt((dre * dre + dim * dim) / bmag) * 100
  echo "u3_change_pct_fs = $&u3move"
else
  echo "inmux: u3 change invalid"
end
.endc
.end
