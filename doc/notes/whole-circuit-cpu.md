# CPU time of the whole modulator

The plan budgets 1.3 s of CPU per simulated microsecond for the whole
modulator. The first cut, about 400 PSP transistors, measured 46 s per
microsecond with the first settings (trtol forced to 1 by the d_cosim
bridges, `reltol=1e-4`, a 2 ns step ceiling) and about 11 s with the ones
it keeps (`set xtrtol=7`, `reltol=1e-3`, `method=gear`, a 10 ns ceiling).
About 80 % of the time is device evaluation, at about 3.4 ms a Newton
iteration, and the deck needs about 1000 iterations a clock cycle.

Runs of 14 us to 16 us of the tracking deck at tt (schematic) split the
cost as follows.

| change | iterations | time points a cycle |
|---|---|---|
| none (first-cut clock generator) | 50508 in 16 us | 276 |
| clock generator alone with switch loads | 53619 in 20 us | 282 |
| clock generator replaced by ideal 1 ns sources | 30546 in 16 us | 240 |
| sharpened clock generator, strobe buffer and 10 fF on the latch nodes (trial) | 52485 in 14 us | 336 |
| the same with `xtrtol=14` | 39102 in 14 us | 236 |
| the same with `chgtol=3e-14` | 42223 in 14 us | 247 |
| the same with a 20 ns step ceiling | 51448 in 14 us | 318 |

Time points are counted over the whole run, start included. The clock generator sets most of the count: its edge chain of about a dozen
sequential transitions, several of them slow long-channel ramps, takes about
110 time points after each clock edge. The sharper edges that keep the run alive cost about a fifth more
iterations. The looser tolerances save a quarter each but widen the steps across logic transitions, which is what stops the
run (see the note on Newton failures), so they are not used. The 10 ns
ceiling costs almost nothing.

The long rows therefore still do not fit CI. A clock generator with fewer
sequential transitions and sharp edges, and fewer transistors evaluated in
each iteration (the parallel xin switches, the static decode of the input
stage), are the open work.

A second clock generator was drawn as a trial and is not in the design: a
late and an early copy of clk, one kit RC per phase for the non-overlap
(rppd of about 88 kohm into an 8 um x 8 um cap_cmim) and NOR gates, 50
transistors against 66. On the clock cell bench it kept the non-overlap
within 5.84 ns to 9.09 ns and the fall spacing within 250.16 ns at the four
corners, with an early-fall lead of 1.16 ns to 2.16 ns. Alone with 20 switch
loads over 20 us at tt it needed 10334 accepted points and 50398 iterations
against 11629 and 64081 for the present cell, and ideal sources need 7587
and 23593. That is a fifth of the clock generator's iterations, so less than
a tenth of the whole circuit's, and it has not been run in the whole
modulator.
