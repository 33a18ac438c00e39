* dac settling of the plate into 0.54 pF

* ----------------------------------------------------------------------
* dac.sp  plate settling to 0.01 % in ph1 and ph2
* ----------------------------------------------------------------------
.csparam vdd={vdd}

* supplies and references through 50 ohm
Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vrp   rp_src 0 2.5
Vrn   rn_src 0 0.5
Vcm   cm_src 0 1.5
Rrp   rp_src vrefp 50
Rrn   rn_src vrefn 50
Rcm   cm_src vcm   50

* phases and their complements with 5 ns gaps, through 50 ohm
Vph1 ph1_src 0 pulse(0 {vdd} 4n 2n 2n 238n 500n)
Vph2 ph2_src 0 pulse(0 {vdd} 254n 2n 2n 238n 500n)
Rph1 ph1_src ph1 50
Rph2 ph2_src ph2 50
Vph1b ph1b_src 0 pulse({vdd} 0 4n 2n 2n 238n 500n)
Rph1b ph1b_src ph1b 50
Vph2b ph2b_src 0 pulse({vdd} 0 254n 2n 2n 238n 500n)
Rph2b ph2b_src ph2b 50

* bit 1 in the first two cycles, 0 in the third, changed in ph1
Vqb qb_src 0 pwl(0 0     1100n 0     1102n {vdd})
Rqb qb_src qb 50

* device under test, C_dac to a held summing node
Xdac qb ph1 ph1b ph2 ph2b vrefp vrefn vcm top vdd vss dac
XCdac top sum cap_cmim w=18.9u l=18.9u m=1
Vsum sum_src 0 1.5
Rsum sum_src sum 50

.control
set num_threads=1
save top ph1 ph2
tran 0.1n 1.5u
let half = vdd / 2

* ph2 to vrefp (cycle 1), ph1 to vcm and ph2 to vrefn (cycle 2)
meas tran tp  when v(ph2)=half rise=2
meas tran vp  find v(top) at=994n
meas tran tc  when v(ph1)=half rise=3
meas tran vc  find v(top) at=1244n
meas tran tn  when v(ph2)=half rise=3
meas tran vn  find v(top) at=1494n

* last entry into the 0.01 % band of each 1 V step
let vp_band = vp - 1e-4
let vc_band = vc + 1e-4
let vn_band = vn + 1e-4
meas tran sp when v(top)=vp_band cross=last from=755n to=994n
meas tran sc when v(top)=vc_band cross=last from=1005n to=1244n
meas tran sn when v(top)=vn_band cross=last from=1255n to=1494n

* overshoot past the final value
meas tran pkp max v(top) from=755n to=994n
meas tran pkc min v(top) from=1005n to=1244n
meas tran pkn min v(top) from=1255n to=1494n

if sp > 0 and sc > 0 and sn > 0
  let settle_p = (sp - tp) * 1e9
  let settle_c = (sc - tc) * 1e9
  let settle_n = (sn - tn) * 1e9
  let over = max(pkp - vp, max(vc - pkc, vn - pkn)) * 1e6
  let worst = max(settle_p, max(settle_c, settle_n))
  echo "top_vrefp_v = $&vp"
  echo "top_vcm_v = $&vc"
  echo "top_vrefn_v = $&vn"
  echo "settle_vrefp_ns = $&settle_p"
  echo "settle_vcm_ns = $&settle_c"
  echo "settle_vrefn_ns = $&settle_n"
  echo "settle_worst_ns = $&worst"
  echo "overshoot_worst_uv = $&over"
end
.endc
.end
