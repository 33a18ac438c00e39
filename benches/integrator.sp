* ----------------------------------------------------------------------
* integrator.sp  integrator 1 settling after the largest loop step
* ----------------------------------------------------------------------
.include build/netlist/ota.spice
.include build/netlist/bias.spice
.include build/netlist/swtg.spice
.include build/netlist/dac.spice
.include build/netlist/clkgen.spice
.include build/netlist/lateph.spice
.include build/netlist/caps_int1.spice
.include build/netlist/caps_int2.spice
.include build/netlist/cap_off.spice
.include build/netlist/cap_eq.spice
.include build/netlist/cap_test.spice
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

* ======================================================================
* Loop step
* ======================================================================
* Cycle 0 moves v1 down by 2.3 Q_FS. After it the steps alternate between
* +4.6 and -4.6 Q_FS (DAC 1, C_fb 3.25, branch 0.35), so v1 swings between
* -2.3 and +2.3 Q_FS. Sources change in phi1, where cycle k starts at the
* clock rise, and phi2 begins 267 ns to 273 ns later. Cycles 0 to 3 last
* 500 ns.
* In the measured cycles 4 (down) and 5 (up) the clock stays low for
* 2.5 us, so that the output has ended its tail well before phi2 ends.
.param exc_step  = 0.764
.param v2_step   = 1.3
.param v2_first  = 0.52
.param clock_low = 2.5u
.param cycle4    = 2u
.param cycle5    = {cycle4 + 250n + clock_low}
.param cycle6    = {cycle5 + 250n + clock_low}
.csparam t_stop  = {cycle6 + 20n}

.param v2_start  = {1.5 + v2_first / 2}
.param v2_high   = {1.5 + v2_step / 2}
.param v2_low    = {1.5 - v2_step / 2}
.param exc_high  = {1.5 + exc_step / 2}
.param exc_low   = {1.5 - exc_step / 2}

* clock
Vclk   clk_s   0 pwl(0 0 2n {vdd} 250n {vdd} 252n 0
+      500n  0 502n  {vdd} 750n  {vdd} 752n  0
+      1000n 0 1002n {vdd} 1250n {vdd} 1252n 0
+      1500n 0 1502n {vdd} 1750n {vdd} 1752n 0
+      {cycle4} 0 {cycle4 + 2n} {vdd} {cycle4 + 250n} {vdd} {cycle4 + 252n} 0
+      {cycle5} 0 {cycle5 + 2n} {vdd} {cycle5 + 250n} {vdd} {cycle5 + 252n} 0
+      {cycle6} 0 {cycle6 + 2n} {vdd})
Rclk   clk_s   clk 50

* DAC bit, low in even cycles
Vqb    qb_s    0 pwl(0 {vdd}
+      550n  {vdd} 552n  0
+      1050n 0     1052n {vdd}
+      1550n {vdd} 1552n 0
+      {cycle4 + 50n} 0     {cycle4 + 52n} {vdd}
+      {cycle5 + 50n} {vdd} {cycle5 + 52n} 0)
Rqb    qb_s    qb 50

* integrator 2 outputs, changed in phi1, with a smaller first step
Vv2p   v2p_s   0 pwl(0 {v2_start}
+      550n  {v2_start} 552n  {v2_low}
+      1050n {v2_low}   1052n {v2_high}
+      1550n {v2_high}  1552n {v2_low}
+      {cycle4 + 50n} {v2_low}  {cycle4 + 52n} {v2_high}
+      {cycle5 + 50n} {v2_high} {cycle5 + 52n} {v2_low})
Rv2p   v2p_s   v2p 50
Vv2n   v2n_s   0 pwl(0 {3 - v2_start}
+      550n  {3 - v2_start} 552n  {v2_high}
+      1050n {v2_high}      1052n {v2_low}
+      1550n {v2_low}       1552n {v2_high}
+      {cycle4 + 50n} {v2_high} {cycle4 + 52n} {v2_low}
+      {cycle5 + 50n} {v2_low}  {cycle5 + 52n} {v2_high})
Rv2n   v2n_s   v2n 50

* The excitation steps just after phi2 rises instead of following a sine, so
* the branch charge arrives at once and the output has a final value to
* settle to. Its first edge is in cycle 1.
Vexcp  excp_s  0 pwl(0 {exc_low}
+      776n  {exc_low}  778n  {exc_high}
+      1276n {exc_high} 1278n {exc_low}
+      1776n {exc_low}  1778n {exc_high}
+      {cycle4 + 276n} {exc_high} {cycle4 + 278n} {exc_low}
+      {cycle5 + 276n} {exc_low}  {cycle5 + 278n} {exc_high})
Rexcp  excp_s  excp 50
Vexcn  excn_s  0 pwl(0 {exc_high}
+      776n  {exc_high} 778n  {exc_low}
+      1276n {exc_low}  1278n {exc_high}
+      1776n {exc_high} 1778n {exc_low}
+      {cycle4 + 276n} {exc_low}  {cycle4 + 278n} {exc_high}
+      {cycle5 + 276n} {exc_high} {cycle5 + 278n} {exc_low})
Rexcn  excn_s  excn 50

* ======================================================================
* Input stage, position 1 at full scale
* ======================================================================
Vsel0  sel0    0 {vdd}
Vsel1  sel1    0 0
Vtest  test    0 0

* sensor C_N + dC, pad
Csns   sns     excp 2.5p
Cpsns  sns     vss  0.2p

* unselected branches
Cref   ref     excp 2p
Cpref  ref     vss  0.2p
Rres   res     excp 636.6k
Cpres  res     vss  0.2p

XIN    sns ref res excp excn xin sum sel0 sel1 test ph1e ph1eb ph2e ph2eb
+      vcms vcm vdd vss inmux

* ======================================================================
* Integrator 1
* ======================================================================
XCLK   clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen
XBIAS  ibias nbias pbias ncas pcas vdd vss bias
XINT1  sum v1p v1n v2p v2n qb vrefp vrefn vcm nbias pbias ncas pcas
+      ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss int1

* ======================================================================
* Load, integrator 2 as in the modulator
* ======================================================================
* Its outputs run free: C_fb of integrator 1 takes the sources above.
XINT2  v1n v2p_free v2n_free vcm nbias pbias ncas pcas
+      ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss int2

* The amplifier inputs and the CMFB node of integrator 2 have no DC path in
* a held phase. Three switches give them 10 Mohm paths for the operating
* point and open at 1 ns with those of integrator 1.
Sdcp2  v2n_free xint2.ip  dcon 0 swdc
Sdcn2  v2p_free xint2.in  dcon 0 swdc
Bcm2   cm2_dc  0 v = v(nbias) + 0.5 * (v(v2p_free) + v(v2n_free)) - v(vcm)
Sdccm2 cm2_dc  xint2.cm2 dcon 0 swdc
.nodeset v(v2p_free)=1.5 v(v2n_free)=1.5

* ======================================================================
* Measured output
* ======================================================================
* v1 as integrator 2 takes it, twice v1n against vcm
Eout   out     0 vcm v1n 2

.include $ROOT/benches/int1_stage.spice

* The settling time is measured in meas/settle.py from settle.txt: it fits
* the final value over the end of each stretched phi2.
.control
set num_threads=1
save out ph2 ph2e
tran 0.5n $&t_stop
rusage all
wrdata settle.txt v(out) v(ph2) v(ph2e)
.endc
.end
