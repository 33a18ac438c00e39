* clkgen phase timing into the switch gate loads

* ----------------------------------------------------------------------
* clkgen.sp  non-overlap, early-fall lead, edges and fall spacing
* ----------------------------------------------------------------------
.csparam vdd={vdd}

* supplies
Vdd  vdd  0 {vdd}
Vss  vss  0 0

* 2 MHz clock through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk clk_src clk 50

* device under test
Xgen clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd vss clkgen

* switch gate loads
C1  ph1   0 0.8p
C2  ph1b  0 0.8p
C3  ph2   0 0.8p
C4  ph2b  0 0.8p
C5  ph1e  0 0.2p
C6  ph1eb 0 0.2p
C7  ph2e  0 0.2p
C8  ph2eb 0 0.2p

* comparator tail and precharge gates
C9  strobe 0 30f

.control
set num_threads=1
save ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb strobe vdd#branch
tran 0.5n 1.56u
let half = vdd / 2
let lo = 0.1 * vdd
let hi = 0.9 * vdd

* third cycle, from 1.0 us
meas tran t1r   when v(ph1)=half rise=1 td=0.99u
meas tran t1f   when v(ph1)=half fall=1 td=0.99u
meas tran t2r   when v(ph2)=half rise=1 td=0.99u
meas tran t2f   when v(ph2)=half fall=1 td=0.99u
meas tran t1er  when v(ph1e)=half rise=1 td=0.99u
meas tran t1ef  when v(ph1e)=half fall=1 td=0.99u
meas tran t2er  when v(ph2e)=half rise=1 td=0.99u
meas tran t2ef  when v(ph2e)=half fall=1 td=0.99u
meas tran t1bf  when v(ph1b)=half fall=1 td=0.99u
meas tran t1br  when v(ph1b)=half rise=1 td=0.99u
meas tran t2bf  when v(ph2b)=half fall=1 td=0.99u
meas tran t2br  when v(ph2b)=half rise=1 td=0.99u
meas tran t1ebf when v(ph1eb)=half fall=1 td=0.99u
meas tran t1ebr when v(ph1eb)=half rise=1 td=0.99u
meas tran t2ebf when v(ph2eb)=half fall=1 td=0.99u
meas tran t2ebr when v(ph2eb)=half rise=1 td=0.99u
meas tran t2f2  when v(ph2)=half fall=2 td=0.99u
meas tran tsr   when v(strobe)=half rise=1 td=0.99u

* 10 to 90 % edges of the main and early phases
meas tran e1f  trig v(ph1)  val=hi fall=1 td=0.99u targ v(ph1)  val=lo fall=1 td=0.99u
meas tran e1r  trig v(ph1)  val=lo rise=1 td=0.99u targ v(ph1)  val=hi rise=1 td=0.99u
meas tran e2f  trig v(ph2)  val=hi fall=1 td=0.99u targ v(ph2)  val=lo fall=1 td=0.99u
meas tran e2r  trig v(ph2)  val=lo rise=1 td=0.99u targ v(ph2)  val=hi rise=1 td=0.99u
meas tran e1bf trig v(ph1b) val=hi fall=1 td=0.99u targ v(ph1b) val=lo fall=1 td=0.99u
meas tran e1br trig v(ph1b) val=lo rise=1 td=0.99u targ v(ph1b) val=hi rise=1 td=0.99u
meas tran e2bf trig v(ph2b) val=hi fall=1 td=0.99u targ v(ph2b) val=lo fall=1 td=0.99u
meas tran e2br trig v(ph2b) val=lo rise=1 td=0.99u targ v(ph2b) val=hi rise=1 td=0.99u
meas tran e1ef trig v(ph1e) val=hi fall=1 td=0.99u targ v(ph1e) val=lo fall=1 td=0.99u
meas tran e2ef trig v(ph2e) val=hi fall=1 td=0.99u targ v(ph2e) val=lo fall=1 td=0.99u
meas tran idd  avg i(vdd) from=1u to=1.5u

if t2f2 > 0 and t2ef > 0 and tsr > 0 and e2br > 0 and e2ef > 0
  let gap12 = (t2r - t1f) * 1e9
  let gap21 = (t1r - t2f) * 1e9
  let lead1 = (t1f - t1ef) * 1e9
  let lead2 = (t2f - t2ef) * 1e9
  let erise1 = (t1er - t1r) * 1e9
  let erise2 = (t2er - t2r) * 1e9
  let fall_spacing = (t2f2 - t1f) * 1e9
  let skew1 = max(abs(t1bf - t1r), abs(t1br - t1f)) * 1e9
  let skew2 = max(abs(t2bf - t2r), abs(t2br - t2f)) * 1e9
  let skew1e = max(abs(t1ebf - t1er), abs(t1ebr - t1ef)) * 1e9
  let skew2e = max(abs(t2ebf - t2er), abs(t2ebr - t2ef)) * 1e9
  let strobe_lag = (tsr - t1br) * 1e9
  let edge = max(max(max(e1f, e1r), max(e2f, e2r)), max(max(e1bf, e1br), max(e2bf, e2br))) * 1e9
  let edge_early = max(e1ef, e2ef) * 1e9
  let supply = -idd * 1e6
  echo "gap_ph1_ph2_ns = $&gap12"
  echo "gap_ph2_ph1_ns = $&gap21"
  echo "lead_ph1e_ns = $&lead1"
  echo "lead_ph2e_ns = $&lead2"
  echo "rise_ph1e_after_ph1_ns = $&erise1"
  echo "rise_ph2e_after_ph2_ns = $&erise2"
  echo "fall_spacing_ns = $&fall_spacing"
  echo "skew_ph1b_ns = $&skew1"
  echo "skew_ph2b_ns = $&skew2"
  echo "skew_ph1eb_ns = $&skew1e"
  echo "skew_ph2eb_ns = $&skew2e"
  echo "strobe_after_ph1b_ns = $&strobe_lag"
  echo "edge_main_ns = $&edge"
  echo "edge_early_fall_ns = $&edge_early"
  echo "supply_ua = $&supply"
end
.endc
.end
