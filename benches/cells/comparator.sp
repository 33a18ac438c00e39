* comparator decision time and sign at 1 mV overdrive

* ----------------------------------------------------------------------
* comparator.sp  decision time and sign, both orders
* ----------------------------------------------------------------------
.csparam vdd={vdd}

* supplies
Vdd  vdd  0 {vdd}
Vss  vss  0 0

* strobe: reset while low, as ph1b
Vclk clk_src 0 pulse(0 {vdd} 249n 2n 2n 248n 500n)
Rclk clk_src clk 50

* differential input about 1.5 V, changed during reset
Vinp inp_src 0 pwl(
+ 0 1.5 100n 1.500000 102n 1.500500 600n 1.500500 602n 1.499500 1100n 1.499500
+ 1102n 1.500500 1600n 1.500500 1602n 1.500500 2100n 1.500500 2102n 1.499500 2600n 1.499500
+ 2602n 1.499500 3100n 1.499500 3102n 1.900000 3600n 1.900000 3602n 1.499500 4100n 1.499500
+ 4102n 1.100000 4600n 1.100000 4602n 1.500500)
Vinn inn_src 0 pwl(
+ 0 1.5 100n 1.500000 102n 1.499500 600n 1.499500 602n 1.500500 1100n 1.500500
+ 1102n 1.499500 1600n 1.499500 1602n 1.499500 2100n 1.499500 2102n 1.500500 2600n 1.500500
+ 2602n 1.500500 3100n 1.500500 3102n 1.100000 3600n 1.100000 3602n 1.500500 4100n 1.500500
+ 4102n 1.900000 4600n 1.900000 4602n 1.499500)
Rinp inp_src inp 50
Rinn inn_src inn 50

* device under test, next stage load
Xcmp inp inn clk q qb vdd vss comparator
Cq  q  0 10f
Cqb qb 0 10f

.control
set num_threads=1
save clk q qb
tran 0.1n 5000n
let half = vdd / 2

* q late in each evaluation
meas tran q0 find v(q) at=495n
meas tran q1 find v(q) at=995n
meas tran q2 find v(q) at=1495n
meas tran q3 find v(q) at=1995n
meas tran q4 find v(q) at=2495n
meas tran q5 find v(q) at=2995n
meas tran q6 find v(q) at=3495n
meas tran q7 find v(q) at=3995n
meas tran q8 find v(q) at=4495n
meas tran q9 find v(q) at=4995n

* decisions where q toggles
meas tran tc1 when v(clk)=half rise=1 td=700n
meas tran tq1 when v(q)=half cross=1 td=700n
meas tran tc2 when v(clk)=half rise=1 td=1200n
meas tran tq2 when v(q)=half cross=1 td=1200n
meas tran tc4 when v(clk)=half rise=1 td=2200n
meas tran tq4 when v(q)=half cross=1 td=2200n
meas tran tc6 when v(clk)=half rise=1 td=3200n
meas tran tq6 when v(q)=half cross=1 td=3200n
meas tran tc7 when v(clk)=half rise=1 td=3700n
meas tran tq7 when v(q)=half cross=1 td=3700n
meas tran tc9 when v(clk)=half rise=1 td=4700n
meas tran tq9 when v(q)=half cross=1 td=4700n

if tq1 > 0 and tq2 > 0 and tq4 > 0 and tq6 > 0 and tq7 > 0 and tq9 > 0
  let b0 = q0 gt half
  echo "q_p1mv_after_start_cycle0 = $&b0"
  let b1 = q1 gt half
  echo "q_m1mv_after_p1mv_cycle1 = $&b1"
  let b2 = q2 gt half
  echo "q_p1mv_after_m1mv_cycle2 = $&b2"
  let b3 = q3 gt half
  echo "q_p1mv_after_p1mv_cycle3 = $&b3"
  let b4 = q4 gt half
  echo "q_m1mv_after_p1mv_cycle4 = $&b4"
  let b5 = q5 gt half
  echo "q_m1mv_after_m1mv_cycle5 = $&b5"
  let b6 = q6 gt half
  echo "q_p800mv_after_m1mv_cycle6 = $&b6"
  let b7 = q7 gt half
  echo "q_m1mv_after_p800mv_cycle7 = $&b7"
  let b8 = q8 gt half
  echo "q_m800mv_after_m1mv_cycle8 = $&b8"
  let b9 = q9 gt half
  echo "q_p1mv_after_m800mv_cycle9 = $&b9"
  let td1 = (tq1 - tc1) * 1e9
  echo "decision_ns_m1mv_after_p1mv_cycle1 = $&td1"
  let td2 = (tq2 - tc2) * 1e9
  echo "decision_ns_p1mv_after_m1mv_cycle2 = $&td2"
  let td4 = (tq4 - tc4) * 1e9
  echo "decision_ns_m1mv_after_p1mv_cycle4 = $&td4"
  let td6 = (tq6 - tc6) * 1e9
  echo "decision_ns_p800mv_after_m1mv_cycle6 = $&td6"
  let td7 = (tq7 - tc7) * 1e9
  echo "decision_ns_m1mv_after_p800mv_cycle7 = $&td7"
  let td9 = (tq9 - tc9) * 1e9
  echo "decision_ns_p1mv_after_m800mv_cycle9 = $&td9"
  let decision_worst_ns = td1
  if td2 > decision_worst_ns
    let decision_worst_ns = td2
  end
  if td4 > decision_worst_ns
    let decision_worst_ns = td4
  end
  if td7 > decision_worst_ns
    let decision_worst_ns = td7
  end
  if td9 > decision_worst_ns
    let decision_worst_ns = td9
  end
  echo "decision_worst_1mv_ns = $&decision_worst_ns"
end
.endc
.end
