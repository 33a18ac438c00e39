# Clock generator transitions

## 1. Design

clkgen makes each phase pair from two NOR cores that share one delay node.
The input inverters give ckb and ck, and one kit RC per phase (rppd of
155 um x 0.5 um into an 8 um x 8 um cap_cmim, from ck for ph1 and from ckb
for ph2) drives a weak inverter (1 um / 2 um, L = 1 um) whose output d1b
(d2b) is the delay node. The early core ne1 = NOR(ckb, d1b) drives ph1eb
and ph1e. The main core n1 = NOR(l1, d1b) drives ph1b and, through q1, ph1,
with l1 = NOR(ck, ph1e). Both cores switch on d1b, so early and main phases
rise together. At the fall of clk the main core waits for l1, which rises
only once ph1e has fallen, so the lead of the early phase follows the early
edge itself at every corner. ph2 mirrors ph1 with ck and ckb swapped.

A strobe output, a small inverter on n1, switches with ph1b and drives the
comparator tail and precharge gates directly. The comparator's own two-stage
strobe buffer is removed.

| port | function |
|---|---|
| clk | 2 MHz master clock |
| ph1, ph1b, ph2, ph2b | main phases and complements, about 0.8 pF each |
| ph1e, ph1eb, ph2e, ph2eb | early phases and complements, about 0.2 pF each |
| strobe | comparator strobe, polarity of ph1b |
| vdd, vss | supply |

## 2. Timing

The cell testbench (benches/cells/clkgen.sp, schematic view, signoff sim at
each corner) gives the figures below. Edges are 10 % to 90 % of the worst main
phase, and the supply current is the average over one cycle.

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| non-overlap ph1 to ph2 (ns) | 7.04 | 9.25 | 7.98 | 6.25 |
| non-overlap ph2 to ph1 (ns) | 7.10 | 9.30 | 8.01 | 6.33 |
| lead of ph1e, ph2e (ns) | 1.12, 1.10 | 1.71, 1.68 | 1.17, 1.15 | 1.19, 1.16 |
| rise of ph1e after ph1 (ns) | -0.05 | -0.06 | -0.02 | -0.08 |
| fall spacing (ns) | 250.02 | 250.16 | 249.98 | 250.10 |
| skew of ph1b, ph1eb (ns) | 0.23, 0.31 | 0.34, 0.48 | 0.24, 0.34 | 0.24, 0.32 |
| strobe after ph1b (ns) | -0.17 | -0.24 | -0.17 | -0.17 |
| main edge, early fall edge (ns) | 0.50, 0.43 | 0.76, 0.67 | 0.48, 0.43 | 0.58, 0.48 |
| supply current (uA) | 47.7 | 41.7 | 40.4 | 56.6 |

The supply current is that of the previous design within 1 uA in the same
testbench, and most of it charges the phase lines.

## 3. Newton failures at slow nodes

A whole-circuit run stops when one Newton attempt spans the start of a
cascade of fast stages: ngspice restarts from the failed iterate and the PSP
models have no limiting. The previous design stopped this way at ss_cold,
8 ns after a clock edge, where the step had grown to 1.6 ns on the RC ramp
and the inverter that the ramp drives began to switch.

Every cascade must therefore begin at a node that cannot jump within one
step. Two nodes play that part here. The delay node d1b (d2b) is driven by a
weak inverter into about 0.1 pF of gates, so it ramps over about 1 ns and the
truncation error shrinks the step before the NOR cores switch. ckb is driven
by a 1 um / 1.6 um inverter for the same reason after the 2 ns clock ramp.
A first version with 2 um / 5 um input inverters stopped 0.6 ns after a clock
edge at tt (5.0006 us) and 7.9 ns after one at ss_cold (5.258 us), with the
step near 240 ps when ckb began to switch. The input PMOS width of 1.6 um also
balances the extra stage of ck, so that the falls of ph1 and ph2 stay
250 ns +/- 0.2 ns apart.

With the present design the startup deck (benches/startup.sp, supply ramp
from zero, 2 ns step ceiling) runs to its end at ss_cold, where the previous
design stopped at 23.26 us. It gives settle_us = 14.01.

The fault is not gone. The 16 us window at ss_cold runs to its end at
dc = 0.75 but stops at dc = 0.25 (1.510 us, 10.3 ns after the fall of clk)
and at dc = 0.5 (8.508 us, 8 ns after the rise of clk). A copy of the
dc = 0.5 run that saves every node shows the same mechanism as before, one
stage later. d1b falls at only 0.3 V to 0.4 V per step, but the steps are
still 0.7 ns to 0.9 ns long when it reaches 1.9 V, because its ramp is nearly
linear and the truncation error does not see it coming. The attempt across
the switching of the NOR cores then fails. A weak inverter after the RC ramp
moves the hazard and does not remove it, so the delay node needs a shape
whose curvature grows before the cores switch, or a delay without a ramp into
a gate. The bench now places breakpoints where these
ramps cross their thresholds (see the note on CPU time, "Step marks for
ss_cold"), and with them every whole-circuit deck has run to its end at
ss_cold from three excitation phases (see the note on the whole-circuit decks
at ss_cold).

## 4. Newton iterations

The counts are from the tracking deck cut to 16 us at dc = 0.75, run from
t = 0 with `signoff sim` (schematic view), as total iterations with
accepted and rejected time points.

| design | tt | ss_cold | ff_hot |
|---|---|---|---|
| previous, RC into dl, slow L = 2u lead path | 47,080 (9,419 / 3,153) | 47,913 | 47,141 |
| shared early node, 2 um / 5 um input | stops at 5.0006 us | stops at 5.258 us | 44,448 (8,989 / 3,105) |
| shared early node, 1 um / 2.5 um input | 43,860 (8,871 / 2,964) | 44,817 (8,786 / 2,906) | 43,203 (8,954 / 2,946) |
| present, 1 um / 1.6 um input | 42,820 (8,828 / 2,813) | 43,331 (8,652 / 2,746) | 42,694 (8,890 / 2,901) |

At ss_cold the present design also ran the window at dc = 0.25 and 0.5, and
both stopped (section 3).

The present design saves 9 % at tt. A listing of its time points at tt shows
where the rest goes. The burst after each clock edge still lasts about
2.3 ns at steps of 30 ps to 50 ps, about 70 points. About half of it is the
lead of the early phase (ckb, ne, early pair, l, n), and the other half
follows the main fall in other cells: the DAC gate drivers, the bsclk level
shifter, the bit register and, at the fall of clk, the comparator decision
and the SR latch. The burst at the rise of the phases takes about 30 points,
with the comparator reset and the bit register. The RC ramp itself costs
about 10 points a half cycle.

Halving the count needs more than the clock generator. With ideal clock
sources the rest of the circuit already needed 35,527 iterations in the same
window (see the note on CPU time). A shorter lead (about 0.8 ns) and faster l
and n stages would take a few points more from each edge, and the DAC gate
drivers and the bit register could switch from the phase edge in parallel
instead of in series.
