# elebpsd

elebpsd is a switched-capacitor bandpass sigma-delta readout for a capacitive
pressure sensor, in IHP SG13G2 on sg13_hv MOS, for a 3.0 V to 3.6 V supply
from -40 C to 125 C. The sensor is excited with a sine at fs/4 = 500 kHz,
coherent with the 2 MHz clock, and the modulator's noise-transfer notch
(NTF 1 + z^-2) sits on the carrier, so the offsets and 1/f noise of the
sensor and the amplifiers stay at DC. An I/Q integrate-and-dump decimator
returns the real and imaginary parts of the selected branch admittance, and
the host forms (u1 - u2)/u3 from the sensing, reference and resistor
positions, so every gain that the positions share cancels without trim.

Only `SIGNOFF PASS` from the `signoff` command is signed off. The first cut
is not: `signoff run` ends in `SIGNOFF OPEN`, and the open rows are listed
in `signoff/pending`.

## 1. Block diagram

The figure shows the signal path of one conversion.

```
 excp ──┬── C_N + dC ─ sns ─┐
        ├── C_N ──────── ref ─┤  inmux      int1           int2        comparator
        └── R ────────── res ─┼─ (select, ─► delaying  ──► non-delaying ─► StrongARM ─► bitreg ─► bs
 excn ───── C_off ───────────┘   C_eq,     integrator     integrator      + SR latch      │
                                  C_test)   (OTA, C_I1)    (OTA, C_I2)                     │
                                     ▲          ▲ C_fb ◄───────┘                           │
                                     │          └────── C_dac ◄── dac ◄────────────────────┘
   clk ─► clkgen (phases, early phases, strobe) ─► lateph (late sample phases of int2)
   bias (10 uA) ─► OTAs
   bs ─► lshift ─► iq_decimator (I, Q words, valid, exsync)
```

Integrator 1 sums the branch, DAC and C_fb charges on one input of its
OTA, whose other input sits on vcm, and closes its loop through v1n.
Integrator 2 takes v1 as 2 (vcm - v1n): the positive half of C_s2
samples v1n against vcm, and the negative half is put between v1n and
integrator 2's input in phi1, where integrator 1 holds. v1p, which
OTA1's switched-capacitor CMFB sets alone, closes only the common-mode
loop, so OTA1's output common mode, with the noise and the kicks of the
bias lines, stays out of the loop.

The input stage's reset and transfer and integrator 1's summing-node
switches end on the early phases ph1e and ph2e, so the branch window
runs from the fall of ph1e to the fall of ph2e and integrator 1's charge
is fixed before any switch on its output opens. The positive half of
integrator 2 takes its sample on ph2le and ph2l, copies of ph2e whose
falls the cell lateph delays into the non-overlap gap (ph2l about 1.5 ns
after ph2le), which the clock generator makes about 15 ns to 18 ns long:
the summing node has let go of the sense-node voltage there, and phi1's
switches have not yet moved v1n.

## 2. Results

In the sign-off configuration the capacitor arrays of both integrators and the
test capacitor are drawn and simulated extracted (Magic, capacitance
only), and every other cell, the OTA among them, is simulated on its
schematic with the wiring estimates of the levels above (section 5 says
why the drawn OTA is not used there yet). That view is called "arrays
extracted" below. The figures come from the CI run (`.ci/run`) on a clean
clone of 0a3ee48, in which every row ran at every corner it names, the
tracking deck at all 12 corner and dc points and in the eight mismatch
samples, and `signoff run` ended in `SIGNOFF OPEN` with only the rows of
`signoff/pending` open. The model's rows take their parameters from block
runs of the same corner on the same view (document "Model"). The function
row is not built for its five steps yet, and its figure comes from the
single run of the same sequence, `make long` at tt on the schematic of
commit 5532df5. The power figure covers vdd and vddd while the modulator
runs, and the vddd part holds the level shifters only, because the
decimator runs as RTL in Icarus.

The benches drive the chip at the levels of the next table, and every
figure of this section holds at them.

| quantity | level |
|---|---|
| vcm, vcms | 1.5 V |
| vrefp, vrefn | 2.5 V, 0.5 V, so that Q_FS = C_dac x 1.0 V |
| excp | 1.5 V + 1.0 V sin(2 pi 500 kHz t + theta), theta = 25 degrees |
| excn | the complement of excp about 1.5 V |
| sources of clk, excitation and references | 50 ohm each, clk and excitation with 2 ns edges |
| ibias | 10 uA, with 10 Mohm in parallel |
| sensor | C_N 2.0 pF, dC 0 to 0.5 pF, G_X 0.5 uS, G_N 0.2 uS, R 636.6 kohm, 0.2 pF on each pin |

The excitation phase theta is that of excp, with t = 0 at a rise of clk;
G_X goes to q alone at 24.04 degrees on transistors at tt (note
"Excitation phase at which G goes to q alone"). The decimator weights with
c_I = +1 (its count 0) the bit that it takes at the first rise of bsclk
after rst_n rises. The benches raise rst_n 400 ns after clk rise 4m (the
rise at t = 0 counts as 0), so that bit is taken about 260 ns after clk
rise 4m + 1, and exsync is high after each bsclk rise that took a
c_I = +1 bit. A word started one cycle off swaps I and Q with a sign. At
other levels the figures move: with references of 1.5 V +/- 0.5 V and a
0.5 V excitation, for example, dC full scale keeps its fraction of the
DAC charge, but the noise, which does not scale with the levels, is twice
as large against full scale.

The next table gives the rows of the specification at each corner.

| row, figure | limit | tt | ss_hot | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|---|
| ota_gain, ota_ac.gain_db | at least 60 dB | 78.2 | 76.9 | 78.4 | 77.7 | schematic OTA |
| ota_pm, ota_loop.pm_deg | at least 55 deg | 74.4 | 78.1 | 76.3 | 73.5 | arrays extracted |
| cmfb_pm, ota_loop.cm_pm_deg | at least 55 deg | 68.8 | 70.0 | 69.2 | 68.6 | arrays extracted |
| integrator_settling, integrator.settle_ns | at most 200 ns | 109.0 | 130.2 | 102.5 | 123.0 | arrays extracted |
| startup, startup.settle_us | at most 50 us | 15.0 | 12.5 | 19.0 | 13.0 | arrays extracted |
| i_tracking, tracking.i_err_pct_fs | at most 5 % FS | 2.68 | 2.68 | 2.68 | 2.68 | arrays extracted |
| i_tracking_mismatch, tracking.i_corr_err_pct_fs, 8 samples | at most 2.8 % FS | 0.005 to 0.471 | | | | arrays extracted |
| testmode_step, testmode.step_err_pct | at most 10 % | 2.49 | 3.63 | 2.42 | 2.08 | arrays extracted |
| power, power.total_mw | at most 3.3 mW | 2.925 | | | | arrays extracted |
| logic_reset, logic.reset_unknowns | 0 | 0 | | | | RTL in Icarus |
| function_tt, function.err_max_pct_fs | at most 5 % FS | 4.46 | | | | schematic, `make long` on 5532df5 |
| sndr, model.sndr_db | at least 70 dB | 76.1 | 76.8 | 76.2 | 75.2 | model, arrays extracted |
| ratiometric, model.ratio_err_pct_fs | at most 0.5 % FS | 0.126 | 0.217 | 0.180 | 0.301 | model, arrays extracted |
| model_agreement, agreement.agree_pct_fs | at most 2 % FS | 0.79 | 0.86 | 0.57 | 0.78 | model against arrays extracted |

The i_tracking figures, like the mismatch, test-mode and agreement
figures, come from the tracking sensor, whose C_N and dC are the kit's
MIM and follow the chip's C_off over the MIM corner. The raw I of a
separate sensor moves with the chip's MIM corner instead, so the
fixed_sensor figures below are read against the design equation at the
corner's MIM scale, and only (u1 - u2)/u3 cancels that move.

The mismatch samples print 0.030, 0.278, 0.128, 0.005, 0.471, 0.248,
0.027 and 0.077 % of full scale in samples 1 to 8. The stretch row
sndr_stretch (80 dB) reads the same SNDR and is missed at every corner.
The model bench also prints the figures of the next table, which hold no
row. The SNDR at dC full scale is about 11 dB below the row's -3 dBFS
figure, as the ideal loop gives (design review R39), and the in-band noise
below is an estimate from .noise and kT/C.

| model figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| model.sndr_dcfs_db, tone at dC full scale (-9.1 dBFS) | 69.9 | 69.1 | 69.3 | 66.1 |
| model.noise_ff, in-band noise referred to dC full scale | 0.056 fF | 0.062 fF | 0.060 fF | 0.088 fF |
| model.square_law_pct_fs, per-position loss at dc = 1 | 0.082 | 0.076 | 0.052 | 0.272 |
| model.g_to_i_pct, G_X 0.5 to 1.5 uS at 25 degrees | +2.41 | +2.01 | +2.20 | +2.66 |

The in-band noise includes the noise of v1 that integrator 2 takes with
each sample, 0.27, 0.30, 0.22 and 0.33 mV rms of v1_diff at tt, ss_hot,
ss_cold and ff_hot (block deck `v1_noise.sp`, an estimate).

The ratio error is worst at ff_hot, where the chip's capacitors sit 10 %
below the separate sensor's, the positions' C_xin differ most, and the
sense-node loss becomes the square law of design review R27 (0.27 % of
the 0.30 %). At ss_hot and ss_cold the worst point lies at the null of
the corner's i (dc = 0.94) with OTA1 at its 70 dB floor.

The agreement compares the state-corrected 64-cycle i of the tracking
sensor at dc = 1: the model reads 0.3476, 0.3425, 0.3467 and 0.3471 at tt,
ss_hot, ss_cold and ff_hot, the transistors 0.3420, 0.3365, 0.3428 and
0.3416. The model gives both halves of integrator 2 one v1; on
transistors the positive half takes v1n in the non-overlap gap and the
negative half in phi1, whose switches still move v1n by a few mV (note
"Output common mode of OTA1 in v1"). The model's fixed-sensor i is compared with the fixed_sensor bench
of the same CI run in the next table, because the agreement's tracking
sensor follows the MIM corner and cannot show the per-position loss
(design review R35).

| corner, dc | fixed_sensor bench i | model i | difference |
|---|---|---|---|
| ss_cold, 0 | -0.5782 | -0.5784 | 0.02 % FS |
| ss_cold, 1 | +0.0372 | +0.0400 | 0.41 % FS |
| ff_hot, 0 | -0.0362 | -0.0337 | 0.35 % FS |
| ff_hot, 1 | +0.7066 | +0.7152 | 1.24 % FS |

The model places the excitation phase at which G_X goes to q alone at
22.73 degrees at tt (parameters of the CI run of 0a3ee48), while G steps
on the transistors of 2f13652 give 24.04 degrees (note "Excitation phase
at which G goes to q alone"; not run again on this design), so its leak
of G into i at the benches' 25 degrees is about twice the transistors'
(+2.41 % against +1.20 % of full scale for a 1 uS step). The agreement point
carries 0.5 uS, where the difference is about 0.6 % of full scale. This
is listed as model_phase in `signoff/pending`.

The next table gives the rows of the project's own configuration, which
hold the input-range and sense-node budgets of the design, from the same
CI run (arrays extracted). The fixed_sensor row reads a separate sensor of
plain capacitors, whose raw I follows the chip's MIM corner, against the
design equation at that corner's MIM scale. The c_xin_spread row holds at
tt, and the other corners' figures are those that the same inmux runs
print. The kappa bench reads 3 ns ahead of the fall of ph2e, ahead of
the opening of the summing switches (note "Sample instant of the
sense-node loss").

| row, figure | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| fixed_sensor, fixed_sensor.i_err_pct_fs (dc 0 and 1) | at most 5 % FS | | | 3.76 | 4.62 |
| c_xin_spread, inmux.c_xin_spread_pf | at most 0.1 pF at tt | 0.079 | 0.074 | 0.072 | 0.106 |
| sense_node_loss, kappa.w_kappa_pct | at most 1.5 % | 1.96 | 2.56 | 1.82 | 2.27 |
| u3_isolation, inmux.u3_change_pct_fs | at most 0.05 % FS | 0.0078 | 0.0086 | 0.0086 | 0.0071 |

The last table of this section gives the drawn cells. Each is signed off alone by its own
configuration of kind analog (DRC with the kit's KLayout deck, LVS by
netgen, and its row simulated on the extracted netlist), and each ends in
SIGNOFF PASS. `signoff/int1.toml` signs off the integrator bench with the
OTA, both arrays and the test capacitor drawn and extracted, because the
specification names the settling row extracted and the sign-off
configuration keeps the OTA on its schematic. The planted layout faults
of the OTA (cascode gates on nbias) and of caps_int1 (the centre C_fb
unit wired as C_I1) are caught by their rows. The figures come from the
same CI run.

| cell | size | row, limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| ota | 112.3 um x 130.8 um | ota_dc_gain, at least 70 dB | 78.21 | 76.92 | 78.42 | 77.68 |
| caps_int1 | 153.8 um x 107.1 um | fb_ratio, C_fb/C_I1 against 0.5 within 0.05 % | +0.00011 | +0.00013 | +0.00013 | +0.00016 |
| caps_int1 | | dac_ratio, C_dac/C_I1 against 0.2 within 0.05 % | -0.00022 | -0.00027 | -0.00013 | -0.00044 |
| caps_int2 | 103.8 um x 115.1 um | s2_ratio, C_s2/C_I2 against 2 within 0.05 %, worse side | +0.00073 | -0.00066 | +0.00083 | +0.00090 |
| cap_test | 31.1 um x 10.3 um | charge_step, 0.110 pF to 0.140 pF | 0.1264 | 0.1388 | 0.1387 | 0.1140 |
| ota, arrays, cap_test | | integrator_settling_drawn, at most 200 ns | 100.8 | 122.9 | 93.7 | 119.7 |

The ratio errors are in percent. The plots `doc/ota_layout.png` and
`doc/caps_layout.png` show the drawn cells.

The tracking figure is the raw N = 8 word of the decimator, which moves
in steps of 2.2 % of full scale (one bit moves I by 2, and i = I/128 by
0.0156): at dc = 0.75 the design value lies 0.2 of a step from the word,
which reads 0.45 %, at dc = 0.5 the word is exact except at ff_hot (one
step off), and at dc = 0.25 the word lies one step and 0.2 from the
design value at every corner, 2.68 %; the state-corrected word of the
same runs is within 1.51 % to 1.97 % there. The mismatch row reads the
state-corrected 64-cycle word, which carries no quantisation, so its
samples differ. The test-mode step is worst at ss_hot, where the OTA has
its lowest g_m, and the shortfall is the gain of the charge transfer.
The fixed sensor reads i low in magnitude at both corners, by 3.8 % at
ss_cold and dc = 0 and by 4.6 % at ff_hot and dc = 1 (i = 0.7066 against
0.7389, the largest input of the design). The sense-node loss accounts
for about 1.31 w kappa of it (2.4 % and 3.0 %). The sense-node loss
misses its budget at every corner; the note "Sense-node loss" gives the
three attempts.

The integrator bench loads integrator 1 with integrator 2 on the same
bias lines, stretches phi2 of its two measured cycles (v1 down, then up
by the largest loop step) to 2.5 us, and takes the final value from a
line fitted over the last 1.2 us, which takes out the leakage drift at
125 C. The figure is the time from the rise of ph2 to the last exit from
0.1 % of that value, of v1 = 2 (vcm - v1n) as integrator 2 takes it. The
start-up figure is set by the bench's 10.1 us supply ramp and the loop's
first cycles after it: the output common modes stay within 50 mV of vcm
after cycle 24 (12 us) at every corner, and the figure is the first fall
of the bitstream after that. In the stability bench the lowest margins
are integrator 1's in the phi1 state at every corner, the hold state with
the largest feedback factor: 73.5 degrees differential and 68.6 degrees
common mode at ff_hot, at crossovers of 48.6 MHz and 38.5 MHz. The DC
gain is lowest at ss_hot, 76.9 dB.

## 3. Use

The main job is one whole-circuit conversion at tt, position 1 at 75 % of
dC full scale. It writes the bitstream, the I and Q words and a spectrum
plot to `build/convert/`, and takes about 440,000 Newton iterations (about
15 minutes on one thread).

```
make convert
```

The test command builds the Python environment in `build/venv`, runs the
measurement and model tests, the decimator's reset bench in Icarus and
`signoff run` on every configuration in `signoff/`. `.ci/run` calls it,
and stops at once on a host with fewer than 8 cores, because the
whole-circuit rows are sized for eight runs side by side.

```
make check
```

The model runs at one corner as the model bench of the sign-off: its
block decks, the parameter fit and the figures (document "Model"). The
agreement bench adds one transistor run of the tracking deck.

```
signoff sim signoff/elebpsd.toml model --corner tt
signoff sim signoff/elebpsd.toml agreement --corner tt
```

The single function run, the sequence 3, 2, 1, 2 with test, 0 in one
657 us run, does not fit CI and runs at tt with `make long` (bench
function_long, about 1.93 million iterations, an hour on one thread). `make cpu` prints the cost
of the whole modulator (section 4), and `make robust` runs every
whole-circuit deck at ss_cold from three excitation phases and writes
`build/robust/table.md`.

```
make long
make cpu
make robust
```

Two runs outside CI cover the device groups one at a time. `make crossings`
runs every block and cell testbench at four crossing corners (slow
transistors at -40 C, fast transistors at 125 C and 3.0 V, and the passive
corners against the transistor corner both ways) and writes
`build/crossings/table.rst`. `make soa` runs the power window at ff_hot and
lists every device beyond the SOA limits of the sg13_hv cards in
`build/soa/soa.csv`. The results are in the documents "Crossing corners"
and "Device rating".

```
make crossings
make soa
```

The drawn cells (the OTA, both capacitor arrays and the test capacitor)
are written by one Magic script each in `layout/`, into `build/layout/`.
`make layout` draws them, and `make check` does so before the sign-off.
`make extracted` writes the OTA's extraction with its fingers merged into
the schematic's devices, for the whole-circuit runs once they start with
it (section 5).

```
make layout
make extracted
```

The required tools are `signoff` (the sign-off command of this machine),
ngspice with the kit's OSDI models, xschem, Magic, netgen, KLayout, Icarus
Verilog, GNU make and Python 3 with its venv module. `make venv`, on which `make check` and
`make convert` depend, installs numpy, scipy, matplotlib and pytest, and
`.ci/run` fails when a machine tool is missing.

## 4. Simulation time

The cost of a run is counted in Newton iterations, because an iteration
takes 1.6 ms to 2.9 ms depending on the host. `make cpu` gives the cost of
the whole modulator as device evaluations (iterations times PSP instances)
per simulated microsecond, over the 16 us after the tracking deck's wait.
The table gives its figures on commit 5532df5.

| corner | iterations in 16 us | per us | PSP instances | evaluations per us |
|---|---|---|---|---|
| tt | 47,705 | 2,982 | 274 | 816,948 |
| ss_cold | 47,156 | 2,947 | 274 | 807,546 (-1.2 %) |
| ff_hot | 47,881 | 2,993 | 274 | 819,962 (+0.4 %) |

The goal is 546,000 at tt. The first cut took about 995,000 (47,080
iterations in 16 us from t = 0, 338 instances), and the three attempts of
this round (integrator switches without dummies, the DAC without gating
logic, a clock generator with a shared early node) brought it to 745,000
before the bench's step marks, which keep the runs alive at ss_cold, added
6 %. The note "CPU time of the whole modulator" records each attempt. With
the goal missed, the function run stays outside CI.

The CI run (`.ci/run`) on a clean clone of 0a3ee48, with an empty HOME on
this host (8 cores), took 3321 s of wall time, of which the modulator's
sign-off took 3051 s for its rows and 47 s for its two planted faults,
`signoff/int1.toml` 140 s for its row, and the test command, the build
and the other cell configurations the rest. The modulator's runs took
12.5 million Newton iterations, against 10.0 million in the CI run of
3b77f29, because integrator 2's late sample phases add events to every
cycle (note "Output common mode of OTA1 in v1"). This host took about
1.8 ms to 2.1 ms an iteration with eight runs side by side. At the 3.8 ms
that the allowances assume for the slower hosts the same runs would take
about 99 minutes on 8 cores before the test command, the build and the
drawn cells, which takes the CI run to the 100 minutes that it may take;
the cost is listed as ci_time in `signoff/pending`. No work in it is
duplicated: each row runs one word at each of its corner and dc points,
as the limits name them, and each word starts after twice the slowest
start of its deck. The 12 raw-word tracking runs take 51 % of the
iterations.

The table gives the Newton iterations and the CPU time of each run of the
same CI run, eight runs side by side, with the CPU seconds per simulated
microsecond and the allowance that `signoff/elebpsd.toml` gives the bench
(iterations x 3.8 ms x 1.25 at the slowest corner). The CPU time is
ngspice's own count of the analysis, for the model and agreement benches
summed over their block runs and the tracking run. The figures were read
from the run logs of the CI run.

| bench | runs | simulated | iterations | CPU per run | CPU per simulated us | allowance |
|---|---|---|---|---|---|---|
| tracking, N = 8 word | 12 | 146.2 us | 520,640 to 547,266 | 976 s to 1081 s | 6.7 s to 7.4 s | 44 min |
| tracking, 64-cycle word (mismatch) | 8 | 49.7 us | 194,959 to 198,527 | 367 s to 402 s | 7.4 s to 8.1 s | 44 min |
| testmode | 4 | 79.2 us | 288,935 to 302,229 | 561 s to 583 s | 7.1 s to 7.4 s | 24 min |
| startup | 4 | 60 us | 228,104 to 237,587 | 429 s to 442 s | 7.1 s to 7.4 s | 19 min |
| fixed_sensor | 4 | 49.2 us | 186,293 to 187,392 | 332 s to 350 s | 6.8 s to 7.1 s | 15 min |
| power | 1 | 22 us | 92,651 | 178 s | 8.1 s | 8 min |
| agreement, block runs and tracking at dc = 1 | 4 | blocks and 49.7 us | 49,111 to 50,724 and 187,437 to 195,958 | 29 s to 31 s and 322 s to 356 s | | 20 min |
| model, block runs and the model | 4 | blocks | 49,111 to 50,724 | 30 s to 34 s | | 5 min |
| integrator | 4 | 7.52 us | 40,310 to 41,796 | 59 s to 68 s | 7.9 s to 9.0 s | none set (30 min) |
| function_long (`make long`, tt, 5532df5, one run alone) | 1 | 657.2 us | 1,932,459 | 3131 s | 4.8 s | outside CI |

## 5. Open items

The rows and parts still open are listed in `signoff/pending`. The drawn
OTA is signed off extracted in its own configuration, but the sign-off
configuration keeps its schematic, because with its extraction six of 27
short starts of the whole-circuit decks stop on their first step, all at
tt, even with the 1 fF node capacitance that cured the same stop with the
arrays extracted (note "Whole-circuit starts with the extracted OTA"). A
0.2 us supply ramp starts them; it moves every deck's start, so the waits
have to be measured again first.
The fixed sensor misses its row at ff_hot and dc = 1 by 0.11 % of full
scale, and the sense-node loss misses its budget at every corner (section
2).
The switch resistance budgets are missed at slow MOS and 125 C (document
"Crossing corners"), and 262 of 274 devices exceed an sg13_hv card limit
at ff_hot (document "Device rating"). The model's phase of the
conductance and its loop coefficient are listed as model_phase and
loop_coefficient. The five-step function row, the decimator's
self-checking bench and flow, and the datasheet are not built yet.
