* every position and the test mode, one word each

* ----------------------------------------------------------------------
* function_long.sp  positions 3, 2, 1, 2 with test, and 0
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/sensor_tracking.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/elebpsd.spice
.include $ROOT/benches/decimator.spice
.param supply_start = 1

* position 1 at 75 % of dC full scale
.param dc = 0.75

* word timing in cycles
* The wait is that of the tracking deck, 7.9 us at ss_hot twice. The starts
* of this deck (4.9 us at most at tt, ss_hot and ff_hot) move by a few
* microseconds between runs of the same circuit, and here the margin costs
* only 2 % of the run.
.param wait_cycles = 32
.param word_cycles = 256
.csparam wait_cycles = {wait_cycles}
.csparam row_count   = {wait_cycles + 5 * word_cycles + 2}
.csparam t_stop      = {(wait_cycles + 5 * word_cycles + 2) * 500n + 200n}

* Positions change in ph1 of the cycle after each word ends, because the
* word of bits a to b holds the charge of cycles a + 1 to b + 1.
.param t_sw1 = {(wait_cycles + 1 * word_cycles + 1) * 500n + 100n}
.param t_sw2 = {(wait_cycles + 2 * word_cycles + 1) * 500n + 100n}
.param t_sw3 = {(wait_cycles + 3 * word_cycles + 1) * 500n + 100n}
.param t_sw4 = {(wait_cycles + 4 * word_cycles + 1) * 500n + 100n}

Vsel1 sel1_s 0 pwl(0 {vdd} {t_sw2} {vdd} {t_sw2 + 2n} 0 {t_sw3} 0 {t_sw3 + 2n} {vdd}
+                  {t_sw4} {vdd} {t_sw4 + 2n} 0)
Rsel1 sel1_s sel1 50
Vsel0 sel0_s 0 pwl(0 {vdd} {t_sw1} {vdd} {t_sw1 + 2n} 0 {t_sw2} 0 {t_sw2 + 2n} {vdd}
+                  {t_sw3} {vdd} {t_sw3 + 2n} 0)
Rsel0 sel0_s sel0 50
Vtest test_s 0 pwl(0 0 {t_sw3} 0 {t_sw3 + 2n} {vdd} {t_sw4} {vdd} {t_sw4 + 2n} 0)
Rtest test_s test 50
Vns2  nsel2 0 0
Vns1  nsel1 0 0
Vns0  nsel0 0 0

* reset released in ph2 of the first word cycle, so its bit is the first in the word
Vrst  rst_s 0 pwl(0 0 {wait_cycles * 500n + 400n} 0 {wait_cycles * 500n + 402n} {vddd})
Rrst  rst_s rst_n 50

XDUT vdd vss vddd clk excp excn sns ref res vrefp vrefn vcm vcms ibias
+ sel1 sel0 test bs bsclk elebpsd

.control
set num_threads=1
save vdd vddd vcm xdut.v2p xdut.v2n xdut.v1p xdut.v1n xdut.bit valid
+ i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0
+ q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
* The 0.1 ns step sets a small first time step: from the uic state a
* 2 ns step stops on the first Newton steps at some corners.
tran 0.1n $&t_stop 0 10n uic
rusage all

* a run that stopped early writes no rows, so the post script finds no figure
let t_end = vecmax(time)
if t_end lt t_stop - 1n
  echo "function run stopped at $&t_end s"
  quit
end

* regular grid for the sample rows
linearize

* words from the decimator
let iw = (v(i0) + 2*v(i1) + 4*v(i2) + 8*v(i3) + 16*v(i4) + 32*v(i5) + 64*v(i6)
+      + 128*v(i7) + 256*v(i8) + 512*v(i9) + 1024*v(i10) + 2048*v(i11)
+      - 4096*v(i12)) / v(vddd)
let qw = (v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5) + 64*v(q6)
+      + 128*v(q7) + 256*v(q8) + 512*v(q9) + 1024*v(q10) + 2048*v(q11)
+      - 4096*v(q12)) / v(vddd)
let vth = v(vddd)[0] / 2
let w = 1
while w <= 5
  let t_valid = -1
  meas tran t_valid when v(valid)=vth rise=$&w
  if t_valid > 0
    let t_read = t_valid + 100n
    let i_word = 1e9
    let q_word = 1e9
    meas tran i_word find iw at=t_read
    meas tran q_word find qw at=t_read
    if w = 1
      echo "$&i_word $&q_word" > words.txt
    else
      echo "$&i_word $&q_word" >> words.txt
    end
  end
  let w = w + 1
end

source $ROOT/benches/rows.control
.endc
.end
