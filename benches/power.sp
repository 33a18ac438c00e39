* supply power of the running modulator

* ----------------------------------------------------------------------
* power.sp  vdd and vddd power over 20 cycles after the wait
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/sensor_tracking.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/elebpsd.spice
.include $ROOT/benches/decimator.spice
.param supply_start = 1

* position 1 at mid-scale, N = 8
.param dc = 0.5

* window in cycles
* The wait is twice the slowest start of this deck, 5.9 us in the full run at
* tt, rounded up to whole carrier periods. The ss_hot run stopped at 0.26 us
* and gave none.
.param wait_cycles = 24
.param power_cycles = 20
.csparam wait_cycles = {wait_cycles}
.csparam row_count = {wait_cycles + power_cycles}
.csparam t_from    = {wait_cycles * 500n}
.csparam t_stop    = {(wait_cycles + power_cycles) * 500n}

Vsel1 sel1_s 0 0
Rsel1 sel1_s sel1 50
Vsel0 sel0_s 0 {vdd}
Rsel0 sel0_s sel0 50
Vtest test_s 0 0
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
save vdd_src vddd_src i(Vvdd) i(Vvddd) vdd vcm xdut.v2p xdut.v2n xdut.v1p xdut.v1n xdut.bit
* The 0.1 ns step sets a small first time step: from the uic state a
* 2 ns step stops on the first Newton steps at some corners.
tran 0.1n $&t_stop 0 10n uic
rusage all

* a run that stopped early writes no rows, so the post script finds no start figure
let t_end = vecmax(time)
if t_end lt t_stop - 1n
  echo "power run stopped at $&t_end s"
  quit
end

* average over the time points of the run, before the grid below
let p_vdd  = -v(vdd_src) * i(Vvdd)
let p_vddd = -v(vddd_src) * i(Vvddd)
let p_avg = -1
let pd_avg = -1
meas tran p_avg  avg p_vdd  from=$&t_from to=$&t_stop
meas tran pd_avg avg p_vddd from=$&t_from to=$&t_stop
if p_avg > 0
  if pd_avg > 0
    let p_vdd_mw  = p_avg * 1e3
    let p_vddd_mw = pd_avg * 1e3
    let p_total_mw = p_vdd_mw + p_vddd_mw
    echo "vdd_mw = $&p_vdd_mw"
    echo "vddd_mw = $&p_vddd_mw"
    echo "total_mw = $&p_total_mw"
  end
end

* regular grid for the start rows
linearize

source $ROOT/benches/rows.control
.endc
.end
