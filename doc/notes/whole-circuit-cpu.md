# CPU time of the whole modulator

The plan budgets 1.3 s of CPU per simulated microsecond for the whole
modulator, and the CI budget of 60 minutes on 8 cores needs at most about
4.5 s for the 690 us function run to fit. The first cut, about 400 PSP
transistors, measured 46 s per microsecond with the first settings (trtol
forced to 1 by the d_cosim bridges, `reltol=1e-4`, a 2 ns step ceiling)
and about 11 s with the ones it keeps (`set xtrtol=7`, `reltol=1e-3`,
`method=gear`, a 10 ns ceiling). The sharper clock edges that later kept
the runs alive (see the note on Newton failures) raised it to 13 s to 16 s.

## Where the time goes

A 16 us run of the tracking deck at tt (schematic, before the attempts
below) took 59323 Newton iterations over 10495 accepted and 3922 rejected
time points. Its matrix load, the evaluation of the PSP devices, took 82 %
of the time at about 2.9 ms an iteration; factor and solve took 14 %.

Of the 328 time points in a clock cycle, about 280 fall in the 12 ns after
each clock edge, at steps of about 50 ps set by the truncation error; the
rest of the cycle runs at the 10 ns ceiling. Every sharp step cut sits on a
breakpoint of the clock source, so Newton failures are not what costs
time at tt: the count of points is set by the transitions themselves, and
each point takes about four iterations.

Replacing the first-cut clock generator with ideal sources (not allowed in
the product) removed about 40 % of the iterations. The rest of the circuit alone
then needs about 1900 iterations per simulated microsecond, about 6 s at
the measured cost per iteration.

## Attempts to fit the function run into CI

Runs of 16 us of the tracking deck at tt (schematic), four to seven decks at
once on 8 cores; iteration counts are exact, times depend on the load of the
machine.

1. Simulator settings. `itl4` at 5 or 30 changes nothing, because ngspice's
   Newton loop raises any iteration limit below 100 to 100, as its source
   reads; `gmin=1e-10` and
   KLU change nothing; `rshunt=1e9` saves 0.3 % of the iterations,
   `vntol=1e-4 abstol=1e-10` 7 %; `maxord=1` is slower (stopped by a
   15-minute limit) and `method=trap` stops at 0.13 us. From the earlier
   trials, `xtrtol=14` saves 25 % and `chgtol=3e-14` 20 %, but both widen
   the steps across logic transitions, which is what stops the runs (see
   the note on Newton failures). None is adopted.
2. Fewer devices. The five parallel transfer switches and the two reset
   switches of the input stage became two wide transmission gates, and the
   bit register and the DAC take ph1b and ph2b from the clock generator
   instead of making them with their own inverters: 400 to 364 transistors.
   The iterations stay at 58983; with the switches merged, the load time
   per iteration drops by about 9 %.
3. A clock generator with fewer sequential transitions: one kit RC per
   phase (rppd of about 88 kohm into an 8 um x 8 um cap_cmim) and NOR gates,
   50 transistors against 66. With attempt 2, the 16 us run needs 47080
   iterations against 59323 (-21 %), and the same decks at ff_hot and
   ss_cold, which stopped at 1.75 us at ff_hot with the previous clock
   generator, run the whole 16 us. It is in the design.

Together, attempts 2 and 3 give about 11 s of CPU per simulated
microsecond at tt: `signoff sim` of the whole decks at tt, three at a time
on 8 cores, took 2091 s for the tracking run (180 us) and 3408 s for the
test-mode run (307 us), and 7977 s for the function run (690 us), a little
over two hours on one thread.

With the clock generator replaced by ideal sources at its tt timing (not
allowed in the product), the present rest of the circuit needs 35527
iterations in the same 16 us, about 6.3 s per microsecond under the same
load, so even then the function run would take about 72 minutes. No clock
generator can bring it inside the 60-minute CI with these models and this
simulator. The function, tracking and test-mode runs therefore run outside
CI (`make long`), and their rows stay in signoff/pending with those
figures.

## Device evaluations per microsecond

The cost is now counted, not timed, because an iteration takes 1.6 ms to
2.9 ms depending on the host. `make cpu` runs the tracking deck (dc = 0.75)
to the end of its wait (16 us) and to 16 us later, at tt, ss_cold and ff_hot
side by side, and takes the difference of the two runs' Newton iterations
times the PSP instances of the netlist. The goal is at most 546,000 device
evaluations per simulated microsecond at tt, with the other corners within
5 % of tt. The design that entered this round, counted from t = 0 over
16 us, took 47,080 iterations with 338 PSP instances, about 995,000
evaluations per microsecond.

Each attempt below is a 16 us window from t = 0 at tt (schematic), except
the last row, which is `make cpu`.

| attempt | iterations | PSP instances | evaluations per us |
|---|---|---|---|
| design at the start of this round | 47,080 | 338 | 995,000 |
| 4. integrator switches without dummies | 49,181 | 286 | 879,000 |
| 5. DAC reference switching without gating logic | 48,675 | 278 | 846,000 |
| 6. clock generator with a shared early node and a strobe output | 43,480 | 274 | 745,000 |
| with the step marks of the bench (robustness, below) | 46,237 | 274 | 792,000 |
| `make cpu`, 16 us to 32 us | 47,705 | 274 | 817,000 |

4. The 56 dummies of the swtg cells cancel charge that bottom-plate
   sampling already makes a fixed offset: every integrator switch opens
   after an early phase has floated the plate it injects into, or at a node
   held near vcm. The integrator deck at tt gives settled levels of
   -1.0198 V and +0.7858 V without them against -1.0198 V and +0.7871 V with
   them, and 143.5 ns of settling against 145.3 ns. The iterations rise by
   4.5 %, the evaluations fall by 12 %.
5. The DAC plate reaches vrefp or vrefn through a bit device and a phase
   device in series, so no gate stands between the phase lines and the
   plate. The cell bench at tt settles in 14.4 ns against 12.9 ns, both far
   inside the phase.
6. See the note "Clock generator transitions": the main and early phases
   come from two NOR cores on one delay node, and the comparator takes its
   strobe from the clock generator, 9 % fewer iterations at tt.

Two settings were tried and dropped. A 20 ns step ceiling saved 2 % and a
50 ns ceiling stopped at 15.5 us. A bench clock with raised-cosine edges
from a B-source, which has no breakpoints, stopped at 0.24 us, because
nothing then keeps a long step from landing inside an edge.

The count stays about 50 % above the goal after the three attempts. Each
clock edge still starts a burst of about 70 time points at 30 ps to 50 ps,
half of it the lead of the early phase and half the cells that follow the
main fall in series (level shifter, bit register, comparator and latch).
Halving it needs those cells to switch in parallel with the phase edge,
which is left for later. Because the function run (657.2 us, about
1.97 million iterations) would then need about 156 minutes at 3.8 ms an
iteration times 1.25, it runs outside CI with `make long`; every other
whole-circuit run is in CI.

## Step marks for ss_cold

With the new clock generator the 16 us windows at ss_cold still stopped
at dc = 0.25 (1.51 us) and dc = 0.5 (8.51 us), where a delay ramp of the
clock generator crossed a gate threshold inside a step of 0.7 ns to 0.9 ns,
and `make cpu` then stopped at ss_cold at 29.50 us, 1.2 ns into a clock
ramp, where the input inverter switched inside a 0.8 ns step. The step
grows on these quiet ramps because their small nodes carry less charge than
chgtol, so the truncation error cannot see them. The bench sensor therefore
places breakpoints on every clock edge, 0.5 ns apart on the 2 ns ramp and
2 ns apart from 4 ns to 18 ns after it, with three unconnected pulse
sources. At a breakpoint ngspice restarts with a tenth of the step and the
first order, so the step stays short where the transitions begin. The marks
of the delay window cost 6.3 % of the iterations at tt (46,237 against
43,480 in 16 us), and the ss_cold windows at dc = 0.25, 0.5 and 0.75 then
ran to their ends (46,913, 46,256 and 45,473 iterations).

The first clean-clone CI run with these marks stopped two of the four
mismatch samples of the tracking deck at tt 0.13 us into the run. A copy of
one sample that saves every node shows an 8 ns step across the output of
OTA1 reaching its rail while the amplifiers leave the state that `uic`
gives them. A fourth mark source now places breakpoints 2 ns apart over the
first 3 us of every whole-circuit run, and 20 us copies of the four samples
then ran to their ends (70,931 to 72,138 iterations).
