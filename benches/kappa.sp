* ----------------------------------------------------------------------
* kappa.sp  sense-node loss of the input stage into integrator 1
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

* ======================================================================
* Excitation
* ======================================================================
* At 45 degrees the branch current at every fall of phi2 is 0.71 of its
* peak, in the sign pattern + + - - of the carrier.
Vexcp  excp_s  0 sin(1.5 1 500k 0 0 45)
Rexcp  excp_s  excp 50
Vexcn  excn_s  0 sin(1.5 -1 500k 0 0 45)
Rexcn  excn_s  excn 50

* ======================================================================
* Input stage, position 1 at full scale, into integrator 1
* ======================================================================
Vsel0  sel0    0 {vdd}
Vsel1  sel1    0 0
Vtest  test    0 0

* sensor C_N + dC, pads, unselected branches
Csns   sns     excp 2.5p
Cpsns  sns     vss  0.2p
Cref   ref     excp 2p
Cpref  ref     vss  0.2p
Rres   res     excp 636.6k
Cpres  res     vss  0.2p

XIN    sns ref res excp excn xin sumi sel0 sel1 test ph1e ph1eb ph2e ph2eb
+      vcms vcm vdd vss inmux
Vxin   sumi    sum 0

XCLK   clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen
XBIAS  ibias nbias pbias ncas pcas vdd vss bias
XINT1  sum v1p v1n vcm vcm qb vrefp vrefn vcm nbias pbias ncas pcas
+      ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss int1

* DAC bit toggling every cycle, so its charge averages out with v2 at zero
Vqb    qb_s    0 pulse({vdd} 0 550n 2n 2n 498n 1u)
Rqb    qb_s    qb 50

* ======================================================================
* The same input stage on a held summing node, for C_xin
* ======================================================================
Csnsh  snsh    excp 2.5p
Cpsnsh snsh    vss  0.2p
Crefh  refh    excp 2p
Cprefh refh    vss  0.2p
Rresh  resh    excp 636.6k
Cpresh resh    vss  0.2p
XINH   snsh refh resh excp excn xinh sumh sel0 sel1 test ph1e ph1eb ph2e ph2eb
+      vcms vcm vdd vss inmux
Vsumh  sumh_s  0 1.5 ac 1
Rsumh  sumh_s  sumh 10

* ======================================================================
* Clock and load, C_s2 of integrator 2 switched as in int2
* ======================================================================
Vclk   clk_s   0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk   clk_s   clk 50

.include $ROOT/benches/cs2_load.spice

.include $ROOT/benches/int1_stage.spice

.control
set num_threads=1

* C_xin in the phi2 state
op
if v(ph2) gt 0.9 * v(vdd) & v(ph1) lt 0.1 * v(vdd)
  set phase_ok = 1
end
ac lin 1 500k 500k
let cxin = -imag(i(vsumh)) / (2 * pi * 500k)
if $?phase_ok & cxin gt 1p & cxin lt 10p
  let cxinpf = cxin * 1e12
  echo "c_xin_pf = $&cxinpf"
  echo "$&cxin" > cxin.txt
else
  echo "kappa: C_xin measurement invalid"
end
destroy all

* summing node, branch current and v1 just before each fall of phi2
* They are read 3 ns before the fall of ph2e, where xin and the summing
* switches open: ph2eb begins to open them about 1 ns ahead of that fall.
save sum vcm vxin#branch v1p v1n ph2e vdd
tran 0.5n 6.02u
let vhalf = v(vdd)[0] / 2
let vx = v(sum) - v(vcm)
let v1d = v(v1p) - v(v1n)
let k = 4
while k le 11
  let t_fall = -1
  meas tran t_fall when v(ph2e)=vhalf fall=$&k > /dev/null
  if t_fall gt 0
    let t_at = t_fall - 3n
    meas tran vx_k find vx at=t_at > /dev/null
    meas tran i_k find i(vxin) at=t_at > /dev/null
    meas tran v1_k find v1d at=t_at > /dev/null
    if k = 4
      echo "$&t_at $&vx_k $&i_k $&v1_k" > falls.txt
    else
      echo "$&t_at $&vx_k $&i_k $&v1_k" >> falls.txt
    end
  else
    echo "kappa: no fall of phi2 number $&k"
  end
  let k = k + 1
end
.endc
.end
