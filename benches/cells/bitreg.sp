* bitreg one-cycle hold sequence

* ----------------------------------------------------------------------
* bitreg.sp  bit taken in ph2, shown from the next ph1
* ----------------------------------------------------------------------
.csparam vdd={vdd}

* supplies
Vdd  vdd  0 {vdd}
Vss  vss  0 0

* phases and their complements with 5 ns gaps, through 50 ohm
Vph1 ph1_src 0 pulse(0 {vdd} 4n 2n 2n 238n 500n)
Vph2 ph2_src 0 pulse(0 {vdd} 254n 2n 2n 238n 500n)
Rph1 ph1_src ph1 50
Rph2 ph2_src ph2 50
Vph1b ph1b_src 0 pulse({vdd} 0 4n 2n 2n 238n 500n)
Rph1b ph1b_src ph1b 50
Vph2b ph2b_src 0 pulse({vdd} 0 254n 2n 2n 238n 500n)
Rph2b ph2b_src ph2b 50

* bit changes just after each fall of ph1, as the comparator output does
Vd d_src 0 pwl(
+ 0 0 247n 0 249n {vdd} 747n {vdd} 749n 0 1247n 0
+ 1249n 0 1747n 0 1749n {vdd} 2247n {vdd} 2249n {vdd} 2747n {vdd}
+ 2749n 0 3247n 0 3249n {vdd} 3747n {vdd} 3749n 0)
Rd d_src d 50

* device under test, DAC gating and level shifter load
Xreg d ph1 ph1b ph2 ph2b q qb vdd vss bitreg
Cq  q  0 20f
Cqb qb 0 20f

.control
set num_threads=1
save d ph1 q qb
tran 0.2n 4000n
let half = vdd / 2

* q in the gap, in ph2 and at the end of ph2, each cycle
meas tran q1a find v(q) at=752n
meas tran qb1a find v(qb) at=752n
meas tran q1b find v(q) at=900n
meas tran qb1b find v(qb) at=900n
meas tran q1c find v(q) at=990n
meas tran qb1c find v(qb) at=990n
meas tran q2a find v(q) at=1252n
meas tran qb2a find v(qb) at=1252n
meas tran q2b find v(q) at=1400n
meas tran qb2b find v(qb) at=1400n
meas tran q2c find v(q) at=1490n
meas tran qb2c find v(qb) at=1490n
meas tran q3a find v(q) at=1752n
meas tran qb3a find v(qb) at=1752n
meas tran q3b find v(q) at=1900n
meas tran qb3b find v(qb) at=1900n
meas tran q3c find v(q) at=1990n
meas tran qb3c find v(qb) at=1990n
meas tran q4a find v(q) at=2252n
meas tran qb4a find v(qb) at=2252n
meas tran q4b find v(q) at=2400n
meas tran qb4b find v(qb) at=2400n
meas tran q4c find v(q) at=2490n
meas tran qb4c find v(qb) at=2490n
meas tran q5a find v(q) at=2752n
meas tran qb5a find v(qb) at=2752n
meas tran q5b find v(q) at=2900n
meas tran qb5b find v(qb) at=2900n
meas tran q5c find v(q) at=2990n
meas tran qb5c find v(qb) at=2990n
meas tran q6a find v(q) at=3252n
meas tran qb6a find v(qb) at=3252n
meas tran q6b find v(q) at=3400n
meas tran qb6b find v(qb) at=3400n
meas tran q6c find v(q) at=3490n
meas tran qb6c find v(qb) at=3490n
meas tran q7a find v(q) at=3752n
meas tran qb7a find v(qb) at=3752n
meas tran q7b find v(q) at=3900n
meas tran qb7b find v(qb) at=3900n
meas tran q7c find v(q) at=3990n
meas tran qb7c find v(qb) at=3990n

* clock to q at the rise of ph1 that ends the first held 1; the q of cycle 0
* comes from the operating point and is not known
meas tran tph1 when v(ph1)=half rise=1 td=995n
meas tran tq when v(q)=half cross=1 td=995n

if tq > 0
  let errors = 0
  if (q1a > half) ne 1 or (qb1a > half) ne 0
    let errors = errors + 1
  end
  if (q1b > half) ne 1 or (qb1b > half) ne 0
    let errors = errors + 1
  end
  if (q1c > half) ne 1 or (qb1c > half) ne 0
    let errors = errors + 1
  end
  if (q2a > half) ne 0 or (qb2a > half) ne 1
    let errors = errors + 1
  end
  if (q2b > half) ne 0 or (qb2b > half) ne 1
    let errors = errors + 1
  end
  if (q2c > half) ne 0 or (qb2c > half) ne 1
    let errors = errors + 1
  end
  if (q3a > half) ne 0 or (qb3a > half) ne 1
    let errors = errors + 1
  end
  if (q3b > half) ne 0 or (qb3b > half) ne 1
    let errors = errors + 1
  end
  if (q3c > half) ne 0 or (qb3c > half) ne 1
    let errors = errors + 1
  end
  if (q4a > half) ne 1 or (qb4a > half) ne 0
    let errors = errors + 1
  end
  if (q4b > half) ne 1 or (qb4b > half) ne 0
    let errors = errors + 1
  end
  if (q4c > half) ne 1 or (qb4c > half) ne 0
    let errors = errors + 1
  end
  if (q5a > half) ne 1 or (qb5a > half) ne 0
    let errors = errors + 1
  end
  if (q5b > half) ne 1 or (qb5b > half) ne 0
    let errors = errors + 1
  end
  if (q5c > half) ne 1 or (qb5c > half) ne 0
    let errors = errors + 1
  end
  if (q6a > half) ne 0 or (qb6a > half) ne 1
    let errors = errors + 1
  end
  if (q6b > half) ne 0 or (qb6b > half) ne 1
    let errors = errors + 1
  end
  if (q6c > half) ne 0 or (qb6c > half) ne 1
    let errors = errors + 1
  end
  if (q7a > half) ne 1 or (qb7a > half) ne 0
    let errors = errors + 1
  end
  if (q7b > half) ne 1 or (qb7b > half) ne 0
    let errors = errors + 1
  end
  if (q7c > half) ne 1 or (qb7c > half) ne 0
    let errors = errors + 1
  end
  let tcq = (tq - tph1) * 1e9
  echo "hold_errors = $&errors"
  echo "ph1_to_q_ns = $&tcq"
end
.endc
.end
