* decimator in ngspice through d_cosim and Icarus
* ----------------------------------------------------------------------
* dcosim_smoke.sp  decimator words through d_cosim
* ----------------------------------------------------------------------


.param vth  = {vddd / 2}

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
Vddd  vddd   0 {vddd}
Vclk  clk_s  0 pulse(0 {vddd} 250n 2n 2n 248n 500n)
Rclk  clk_s  clk 50
Vrst  rst_s  0 pwl(0 0 1100n 0 1102n {vddd})
Rrst  rst_s  rst_n 50

* 16-cycle bit pattern, I = -6 and Q = +2 per period, changing at the clock falls
Vbit  bit_s  0 pwl(0 {vddd} 2n 0 3000n 0 3002n {vddd} 3500n {vddd} 3502n 0
+                  4500n 0 4502n {vddd} 5500n {vddd} 5502n 0 6500n 0 6502n {vddd}
+                  8u {vddd}) r=0 td=1000n
Rbit  bit_s  bit 50

* ----------------------------------------------------------------------
* Decimator
* ----------------------------------------------------------------------
* One threshold, because a band between in_low and in_high gives x on the
* clock and Verilog takes 0 to x and x to 1 as two rising edges.
.model to_logic adc_bridge in_low={vth} in_high={vth}
.model to_volts dac_bridge out_low=0 out_high={vddd} out_undef={vth} t_rise=1n t_fall=1n
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iq_decimator.vvp"] delay=0

* nsel tied to 0, N = 8
Abridge_in  [clk rst_n bit 0 0 0] [clk_d rst_d bit_d ns2_d ns1_d ns0_d] to_logic

Adec [clk_d rst_d bit_d ns2_d ns1_d ns0_d]
+    [i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d
+     q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d
+     valid_d exsync_d] decimator

Abridge_out [i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d
+            q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d
+            valid_d exsync_d]
+           [i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0
+            q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+            valid exsync] to_volts

.control
set num_threads=1
tran 20n 388u

* words from the output bits
let iw = (v(i0) + 2*v(i1) + 4*v(i2) + 8*v(i3) + 16*v(i4) + 32*v(i5) + 64*v(i6)
+        + 128*v(i7) + 256*v(i8) + 512*v(i9) + 1024*v(i10) + 2048*v(i11)
+        - 4096*v(i12)) / v(vddd)
let qw = (v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5) + 64*v(q6)
+        + 128*v(q7) + 256*v(q8) + 512*v(q9) + 1024*v(q10) + 2048*v(q11)
+        - 4096*v(q12)) / v(vddd)

* three N = 8 words, each expected at I = -96 and Q = +32
let vhalf = v(vddd)[0] / 2
let failures = 0
let words = 0
let k = 1
while k <= 3
  let t_valid = -1
  meas tran t_valid when v(valid)=$&vhalf rise=$&k
  if t_valid > 0
    let t_read = t_valid + 100n
    let i_word = 1e9
    let q_word = 1e9
    meas tran i_word find iw at=$&t_read
    meas tran q_word find qw at=$&t_read
    if k = 1
      echo "$&k $&t_valid $&i_word $&q_word" > words.txt
    else
      echo "$&k $&t_valid $&i_word $&q_word" >> words.txt
    end
    let words = words + 1
    if abs(i_word + 96) > 0.5 | abs(q_word - 32) > 0.5
      let failures = failures + 1
    end
  end
  let k = k + 1
end

* exsync period and the first word time
let t_sync = -1
let t_sync2 = -1
let t_first = -1
meas tran t_sync when v(exsync)=$&vhalf rise=10
meas tran t_sync2 when v(exsync)=$&vhalf rise=11
if abs(t_sync2 - t_sync - 2u) > 10n
  let failures = failures + 1
end
meas tran t_first when v(valid)=$&vhalf rise=1
if abs(t_first - 128.751u) > 5n
  let failures = failures + 1
end

echo "words = $&words"
echo "failures = $&failures"
.endc
.end
