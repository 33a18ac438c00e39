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
