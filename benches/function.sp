* every position and the test mode, one word each

* ----------------------------------------------------------------------
* function.sp  positions 3, 2, 1, 2 with test, and 0
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/elebpsd.spice
.include $ROOT/benches/decimator.spice
.param supply_start = 1

* position 1 at 75 % of dC full scale
.param dc = 0.75

* positions change in ph1 of cycles 357, 613, 869 and 1125, at the word
* boundaries of the bit rows
Vsel1 sel1_s 0 pwl(0 {vdd} 306.6u {vdd} 306.602u 0 434.6u 0 434.602u {vdd}
+                  562.6u {vdd} 562.602u 0)
Rsel1 sel1_s sel1 50
Vsel0 sel0_s 0 pwl(0 {vdd} 178.6u {vdd} 178.602u 0 306.6u 0 306.602u {vdd}
+                  434.6u {vdd} 434.602u 0)
Rsel0 sel0_s sel0 50
Vtest test_s 0 pwl(0 0 434.6u 0 434.602u {vdd} 562.6u {vdd} 562.602u 0)
Rtest test_s test 50
Vns2  nsel2 0 0
Vns1  nsel1 0 0
Vns0  nsel0 0 0

* reset released in ph2 of cycle 100, so the first word bit is that of cycle 100
Vrst  rst_s 0 pwl(0 0 50.40u 0 50.402u {vddd})
Rrst  rst_s rst_n 50

XDUT vdd vss vddd clk excp excn sns ref res vrefp vrefn vcm vcms ibias
+ sel1 sel0 test bs bsclk elebpsd

.control
set num_threads=1
save vdd vddd xdut.v2p xdut.v2n xdut.v1p xdut.v1n xdut.bit valid
+ i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0
+ q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
tran 2n 691.2u 0 10n uic

* regular 2 ns grid for the sample rows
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

* one row a cycle: v2 before the strobe, the bit after it, in units of Q_FS
let v2q = 1.25 * (v(xdut.v2p) - v(xdut.v2n))
let v1q = 2.5 * (v(xdut.v1p) - v(xdut.v1n))
let bitv = v(xdut.bit) / v(vdd)
let k = 0
while k < 1382
  let n_v2 = floor((k * 500n + 246n) / 2n + 0.5)
  let n_bit = floor((k * 500n + 400n) / 2n + 0.5)
  let t_k = time[n_v2]
  let b_k = bitv[n_bit]
  let v2_k = v2q[n_v2]
  let v1_k = v1q[n_v2]
  if k = 0
    echo "$&t_k $&b_k $&v2_k $&v1_k" > samples.txt
  else
    echo "$&t_k $&b_k $&v2_k $&v1_k" >> samples.txt
  end
  let k = k + 1
end
.endc
.end
