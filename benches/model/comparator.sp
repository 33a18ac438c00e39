* comparator input offset by successive approximation

* ----------------------------------------------------------------------
* comparator.sp  systematic input offset of the comparator
* ----------------------------------------------------------------------
* The threshold moves with the bit that the SR latch holds from the
* previous decision. Two copies are strobed twice in each trial: the first
* strobe sets the latch high in copy a and low in copy b, and the second
* decides the trial input. The offset is the mean of the two thresholds,
* and their half difference is printed as the hysteresis. Twelve trials
* over +/- 8 mV leave 4 uV.
Vdd    vdd     0 {vdd}
Vss    vss     0 0

* strobe as ph1b, through 50 ohm with 2 ns edges, shortened to 28 ns
* cycles, with the input changed in the reset between the two strobes
Vclk   clk_s   0 pulse(0 {vdd} 2n 2n 2n 12n 28n)
Rclk   clk_s   clk 50

* ======================================================================
* Copy a, previous decision high
* ======================================================================
Vprea  inpa_p  inpa_t pwl(0 5m 20n 5m 22n 0)
Vinpa  inpa_t  0 1.5
Rinpa  inpa_p  inpa 50
Vprean inna_p  inna_t pwl(0 -5m 20n -5m 22n 0)
Vinna  inna_t  0 1.5
Rinna  inna_p  inna 50
Xcmpa  inpa inna clk qa qba vdd vss comparator
Cqa    qa      0 10f
Cqba   qba     0 10f

* ======================================================================
* Copy b, previous decision low
* ======================================================================
Vpreb  inpb_p  inpb_t pwl(0 -5m 20n -5m 22n 0)
Vinpb  inpb_t  0 1.5
Rinpb  inpb_p  inpb 50
Vprebn innb_p  innb_t pwl(0 5m 20n 5m 22n 0)
Vinnb  innb_t  0 1.5
Rinnb  innb_p  innb 50
Xcmpb  inpb innb clk qb qbb vdd vss comparator
Cqb    qb      0 10f
Cqbb   qbb     0 10f

.control
set num_threads=1
let low_a  = -8m
let high_a = 8m
let low_b  = -8m
let high_b = 8m
let k = 0
while k lt 12
  let mid_a = (low_a + high_a) / 2
  let mid_b = (low_b + high_b) / 2
  let value = 1.5 + mid_a / 2
  alter vinpa dc = $&value
  let value = 1.5 - mid_a / 2
  alter vinna dc = $&value
  let value = 1.5 + mid_b / 2
  alter vinpb dc = $&value
  let value = 1.5 - mid_b / 2
  alter vinnb dc = $&value

  * The step stays at 0.05 ns, because longer steps moved the threshold
  * of the regenerating latch by up to 1 mV.
  tran 0.05n 50n
  let last = length(v(qa)) - 1
  if v(qa)[last] gt v(qba)[last]
    let high_a = mid_a
  else
    let low_a = mid_a
  end
  if v(qb)[last] gt v(qbb)[last]
    let high_b = mid_b
  else
    let low_b = mid_b
  end
  destroy $curplot
  let k = k + 1
end
rusage all

* ======================================================================
* Figures
* ======================================================================
* Only thresholds found inside the range are results: an edge of the
* range means every trial decided the same way.
let threshold_a = (low_a + high_a) / 2
let threshold_b = (low_b + high_b) / 2
if abs(threshold_a) lt 7.9m & abs(threshold_b) lt 7.9m
  let offset = (threshold_a + threshold_b) / 2
  let hysteresis = (threshold_a - threshold_b) / 2
  echo "comparator_offset_v = $&offset"
  echo "comparator_hysteresis_v = $&hysteresis"
else
  echo "comparator: no decision change within +/- 8 mV"
end
.endc
.end
