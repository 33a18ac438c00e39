* supply power of the running modulator

* ----------------------------------------------------------------------
* power.sp  vdd and vddd power over 64 cycles after start-up
* ----------------------------------------------------------------------
.include $ROOT/benches/sensor.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/elebpsd.spice
.include $ROOT/benches/decimator.spice

.param supply_start = 1

* position 1 at mid-scale, N = 8
.param dc = 0.5
Vsel1 sel1_s 0 0
Rsel1 sel1_s sel1 50
Vsel0 sel0_s 0 {vdd}
Rsel0 sel0_s sel0 50
Vtest test_s 0 0
Rtest test_s test 50
Vns2  nsel2 0 0
Vns1  nsel1 0 0
Vns0  nsel0 0 0
Vrst  rst_s 0 pwl(0 0 50.40u 0 50.402u {vddd})
Rrst  rst_s rst_n 50

XDUT vdd vss vddd clk excp excn sns ref res vrefp vrefn vcm vcms ibias
+ sel1 sel0 test bs bsclk elebpsd

.control
set num_threads=1
save vdd_src vddd_src i(Vvdd) i(Vvddd)
tran 2n 82u 0 10n uic
let p_vdd  = -v(vdd_src) * i(Vvdd)
let p_vddd = -v(vddd_src) * i(Vvddd)
let p_avg = -1
let pd_avg = -1
meas tran p_avg  avg p_vdd  from=50u to=82u
meas tran pd_avg avg p_vddd from=50u to=82u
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
.endc
.end
