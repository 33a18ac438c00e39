* device voltages of the running modulator against the model cards

* ----------------------------------------------------------------------
* soa.sp  kit SOA check over the power window
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/elebpsd.spice
.include $ROOT/benches/decimator.spice
.param supply_start = 1

* The kit's cards check VGS_MAX to VSB_MAX only with SWSOA set, and then
* print every violation at every Newton iteration, 3.4 GB over this window.
* The list comes from the saved waveforms, so the switch stays off unless
* the run is made to compare with the kit's own lines.
.param kit_check = 0
.param SWSOA = {kit_check}

* the power deck's stimulus and window
.param dc = 0.5
.param wait_cycles = 24
.param power_cycles = 20
.csparam t_stop = {(wait_cycles + power_cycles) * 500n}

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
set filetype=binary
save all
* The 0.1 ns step sets a small first time step: from the uic state a
* 2 ns step stops on the first Newton steps at some corners.
tran 0.1n $&t_stop 0 10n uic
rusage all

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1n
  echo "soa run stopped at $&t_end s"
  quit
end
write soa.raw
let t_us = t_end * 1e6
echo "soa_window_us = $&t_us"
.endc
.end
