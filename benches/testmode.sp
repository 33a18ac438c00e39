* test-mode step at the reference position

* ----------------------------------------------------------------------
* testmode.sp  state-corrected words with test off, then on
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/elebpsd.spice
.include $ROOT/benches/decimator.spice
.param supply_start = 1

* sensing branch at mid-scale, unselected
.param dc = 0.5

* position 2, N = 8
* test rises in ph1 of cycle 357, so the word of cycles 356 to 611 holds
* only charge taken with C_test in.
Vsel1 sel1_s 0 {vdd}
Rsel1 sel1_s sel1 50
Vsel0 sel0_s 0 0
Rsel0 sel0_s sel0 50
Vtest test_s 0 pwl(0 0 178.6u 0 178.602u {vdd})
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
tran 2n 307.2u 0 10n uic

* regular 2 ns grid for the sample rows
linearize

* one row a cycle: v2 before the strobe, the bit after it, in units of Q_FS
let v2q = 1.25 * (v(xdut.v2p) - v(xdut.v2n))
let v1q = 2.5 * (v(xdut.v1p) - v(xdut.v1n))
let bitv = v(xdut.bit) / v(vdd)
let k = 0
while k < 614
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
