# Newton failures at slow switch edges

The whole-circuit decks at tt stopped with "timestep too small" a few
nanoseconds after a clock edge, for example the test-mode deck at 11.25 us
and, with a looser charge tolerance, the tracking deck within 3 us. The step
was then cut eight times to 1.25e-20 s, and the last time point had taken
1212 Newton iterations.

ngspice does not go back to the last accepted solution after a failed
Newton attempt. It starts the smaller step from the last iterate of the
failed one, and the PSP models have no voltage limiting, so one failed
attempt is never recovered. The cause is therefore whatever makes the first
attempt fail, and runs of the tracking deck (16 us, tt, schematic) with the
clock generator replaced by ideal sources showed it:

| phase edges on the switch gates | chgtol | result |
|---|---|---|
| 0.2 ns, every phase | 1e-12 | passes 16 us |
| 3 ns on ph1 and ph1b only | 1e-12 | stops at the comparator strobe |
| 3 ns on ph2e and ph2eb only | 1e-12 | stops at 3.27 us |
| 3 ns, every phase | 1e-12 | stops at 5.28 us |

The first-cut clock generator drove about 0.8 pF of switch gates per phase
from 4 um / 10 um inverters, so its edges took about 2 ns, and the
comparator took ph1b, the most heavily loaded line, straight onto its tail
and reset devices. Its regeneration then began while the strobe was still
ramping.

The fix is in the circuit. The clock generator of that time (since replaced,
see below)'s output inverters are
16 um / 40 um behind 2 um / 5 um drivers, with ph1b and ph2b taken from their
own inverter instead of the slow delay node, and the comparator buffers its
strobe locally through two inverters. With both, a 14 us copy of the test-mode deck at tt ran
past 11.25 us, and `signoff sim` at tt (schematic) then ran the whole
test-mode deck (307 us), the tracking deck (180 us), the power deck (82 us)
and the startup deck from zero supply (60 us) without a stop.
The clock cell bench at the four corners gives a non-overlap of 5.14 ns
(ss_cold) to 8.21 ns (ss_hot), an early-fall lead of 1.97 ns to 3.47 ns and
falls 250 ns +/- 0.07 ns apart.

A looser charge tolerance is no way round this. With `chgtol` at 1e-13 or
1e-12 the steps jump whole logic transitions (one step took a delay node to
-0.75 V) and every deck stopped within a few microseconds, so the default
of 1e-14 stays.

The fault was not gone at every corner. The tracking deck at ff_hot still
stopped 0.9 ns after the clock's fall at 0.75 us, in the clock generator's
input stage, and at 1.75 us once the input stage had fewer switches. A 2 ns
step ceiling or `reltol=1e-4` carried it past 2 us at twice the CPU. The
clock generator with RC delays and NOR gates (see the note on CPU time) has
fewer sequential transitions, and with it 16 us copies of the tracking deck
at ff_hot and ss_cold ran to the end. The corner runs of the whole
modulator are not done yet and stay in signoff/pending.

With the RC clock generator, the startup deck at ff_hot runs to the end
(15.0 us), and at ss_cold it now stops at 21.76 us instead of 6.01 us.
A copy of that deck that saves every node from 21.74 us shows where: the
step had grown to 1.6 ns on the quiet RC ramp of the clock generator, 8 ns
after the clock's fall, and the inverter that the ramp drives (dl) had just
begun to switch. The first Newton attempt across the start of a
high-gain transition failed, as in the cases above. Any delay line has an
analog ramp that crosses an inverter threshold somewhere, so the remedy is
not a different delay. Two copies of the deck with more load on the
inverter outputs show how much the stop depends on the step sequence rather
than on the circuit: with 50 fF on dl and dlb the deck ran to the end
(14.0 us), with 200 fF it stopped at 4.77 us. Neither is taken into the
design, and the ss_cold startup row stays open with the corner runs.

Once the bit register and the DAC took their complements from the clock
generator, the startup deck at tt stopped at 2.45 us (CI run on a clean
clone of 1664c15), with the supply at 0.80 V. The copy that saves every node
shows the bit register's master latch regenerating inside one 5 ns step: at
that supply the signals are slow, so the truncation error allows long
steps, but a latch still flips within a few nanoseconds. A copy with the
cells' own inverters back ran to the end (13.0 us), and so did a copy of
the new design with a 2 ns step ceiling (13.0 us). The startup deck now has
the 2 ns ceiling, which costs about a fifth more CPU on that deck (767 s
against 628 s for the two copies at tt); at
ss_cold the same ceiling still stops, at 23.26 us.
