* demodulated I of the sensing position against dC

* ----------------------------------------------------------------------
* tracking.sp  one word at the sensing position
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/sensor_tracking.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/elebpsd.spice
.include $ROOT/benches/decimator.spice
.param supply_start = 1

* word timing in cycles
* The wait is twice the slowest start of this deck, 7.9 us at ss_hot and
* dc = 0.75 in 20 us runs at tt, ss_hot and ff_hot (dc = 0.25 and 0.75),
* rounded up to whole carrier periods.
.param wait_cycles = 32
.param word_cycles = 256
.csparam wait_cycles = {wait_cycles}
.csparam word_cycles = {word_cycles}
.csparam row_count   = {wait_cycles + word_cycles + 2}
.csparam t_stop      = {(wait_cycles + word_cycles + 2) * 500n + 1.2u}

* position 1, test off, N = 8
Vsel1 sel1_s 0 0
Rsel1 sel1_s sel1 50
Vsel0 sel0_s 0 {vdd}
Rsel0 sel0_s sel0 50
Vtest test_s 0 0
Rtest test_s test 50
Vns2  nsel2 0 0
Vns1  nsel1 0 0
Vns0  nsel0 0 0

* reset released in ph2 of the first word cycle, so its bit is the first in the word
Vrst  rst_s 0 pwl(0 0 {wait_cycles * 500n + 400n} 0 {wait_cycles * 500n + 402n} {vddd})
Rrst  rst_s rst_n 50

* dc as a node, for the control section
Vdc   dc_level 0 {dc}

XDUT vdd vss vddd clk excp excn sns ref res vrefp vrefn vcm vcms ibias
+ sel1 sel0 test bs bsclk elebpsd

.control
set num_threads=1
save vdd vddd vcm dc_level xdut.v2p xdut.v2n xdut.v1p xdut.v1n xdut.bit valid
+ i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0
* The 0.1 ns step sets a small first time step: from the uic state a
* 2 ns step stops on the first Newton steps at some corners.
tran 0.1n $&t_stop 0 10n uic
rusage all

* a run that stopped early writes no rows, so the post script finds no figure
let t_end = vecmax(time)
if t_end lt t_stop - 1n
  echo "tracking run stopped at $&t_end s"
  quit
end

* regular grid for the sample rows
linearize

* word length for the post script
echo "$&word_cycles" > word.txt

* word from the decimator
* The decimator dumps its first N = 8 word 256 cycles after reset, so a
* shorter run has no raw word and gives only the state-corrected one.
if word_cycles >= 256
  let iw = (v(i0) + 2*v(i1) + 4*v(i2) + 8*v(i3) + 16*v(i4) + 32*v(i5) + 64*v(i6)
+      + 128*v(i7) + 256*v(i8) + 512*v(i9) + 1024*v(i10) + 2048*v(i11)
+      - 4096*v(i12)) / v(vddd)
  let vth = v(vddd)[0] / 2
  let t_valid = -1
  meas tran t_valid when v(valid)=vth rise=1
  if t_valid > 0
    let t_read = t_valid + 100n
    let i_word = 1e9
    meas tran i_word find iw at=t_read
    if abs(i_word) < 4096
      let i = i_word / 128
      let i_err = abs(i - 0.70 * (v(dc_level)[0] - 0.5)) / 0.70 * 100
      echo "i_word = $&i_word"
      echo "i = $&i"
      echo "i_err_pct_fs = $&i_err"
    end
  end
end

source $ROOT/benches/rows.control
.endc
.end
