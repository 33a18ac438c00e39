* test-mode step at the reference position

* ----------------------------------------------------------------------
* testmode.sp  state-corrected words with test off, then on
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/sensor_tracking.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/elebpsd.spice
.include $ROOT/benches/decimator.spice
.param supply_start = 1

* sensing branch at mid-scale, unselected
.param dc = 0.5

* word timing in cycles
* The wait is twice the slowest start of this deck, 6.4 us at tt in 20 us
* runs at tt, ss_hot and ff_hot, rounded up to whole carrier periods.
.param wait_cycles = 28
.param word_cycles = 64
.csparam wait_cycles = {wait_cycles}
.csparam row_count   = {wait_cycles + 2 * word_cycles + 2}
.csparam t_stop      = {(wait_cycles + 2 * word_cycles + 2) * 500n + 200n}

* position 2
* Test rises in ph1 of the cycle after the first word ends, because the
* word of bits a to b holds the charge of cycles a + 1 to b + 1.
Vsel1 sel1_s 0 {vdd}
Rsel1 sel1_s sel1 50
Vsel0 sel0_s 0 0
Rsel0 sel0_s sel0 50
Vtest test_s 0 pwl(0 0 {(wait_cycles + word_cycles + 1) * 500n + 100n} 0
+                      {(wait_cycles + word_cycles + 1) * 500n + 102n} {vdd})
Rtest test_s test 50
Vns2  nsel2 0 0
Vns1  nsel1 0 0
Vns0  nsel0 0 0
Vrst  rst_s 0 pwl(0 0 {wait_cycles * 500n + 400n} 0 {wait_cycles * 500n + 402n} {vddd})
Rrst  rst_s rst_n 50

XDUT vdd vss vddd clk excp excn sns ref res vrefp vrefn vcm vcms ibias
+ sel1 sel0 test bs bsclk elebpsd

.control
set num_threads=1
save vdd vcm xdut.v2p xdut.v2n xdut.v1p xdut.v1n xdut.bit
* The 0.1 ns step sets a small first time step: from the uic state a
* 2 ns step stops on the first Newton steps at some corners.
tran 0.1n $&t_stop 0 10n uic
rusage all

* a run that stopped early writes no rows, so the post script finds no figure
let t_end = vecmax(time)
if t_end lt t_stop - 1n
  echo "testmode run stopped at $&t_end s"
  quit
end

* regular grid for the sample rows
linearize

source $ROOT/benches/rows.control
.endc
.end
