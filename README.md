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
   clk ─► clkgen (phases, early phases, strobe) bias (10 uA) ─► OTAs
   bs ─► lshift ─► iq_decimator (I, Q words, valid, exsync)
```

## 2. Results

In the sign-off configuration the capacitor arrays of both integrators and the
test capacitor are drawn and simulated extracted (Magic, capacitance
only), and every other cell, the OTA among them, is simulated on its
schematic with the wiring estimates of the levels above (section 5 says
why the drawn OTA is not used there yet). That view is called "arrays
extracted" below. The figures come from the CI run (`.ci/run`) on a clean
clone of 259e7aa, in which every row ran at every corner it names, the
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
| sources of clk, excitation and references | 50 ohm, 2 ns edges |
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
| ota_pm, ota_loop.pm_deg | at least 55 deg | 72.4 | 74.8 | 73.1 | 71.9 | arrays extracted |
| cmfb_pm, ota_loop.cm_pm_deg | at least 55 deg | 71.2 | 71.6 | 71.3 | 71.1 | arrays extracted |
| integrator_settling, integrator.settle_ns | at most 200 ns | 148.0 | 163.8 | 142.3 | 155.6 | arrays extracted |
| startup, startup.settle_us | at most 50 us | 12.5 | 12.5 | 14.0 | 14.0 | arrays extracted |
| i_tracking, tracking.i_err_pct_fs | at most 5 % FS | 0.45 | 0.45 | 0.45 | 0.45 | arrays extracted |
| i_tracking_mismatch, tracking.i_corr_err_pct_fs, 8 samples | at most 2.8 % FS | 0.059 to 0.323 | | | | arrays extracted |
| testmode_step, testmode.step_err_pct | at most 10 % | 0.74 | 3.94 | 2.37 | 2.00 | arrays extracted |
| power, power.total_mw | at most 3.3 mW | 2.890 | | | | arrays extracted |
| logic_reset, logic.reset_unknowns | 0 | 0 | | | | RTL in Icarus |
| function_tt, function.err_max_pct_fs | at most 5 % FS | 4.46 | | | | schematic, `make long` on 5532df5 |
| sndr, model.sndr_db | at least 70 dB | 75.9 | 77.5 | 78.9 | 75.8 | model, arrays extracted |
| ratiometric, model.ratio_err_pct_fs | at most 0.5 % FS | 0.111 | 0.258 | 0.228 | 0.368 | model, arrays extracted |
| model_agreement, agreement.agree_pct_fs | at most 2 % FS | 0.16 | 1.05 | 0.53 | 0.03 | model against arrays extracted |

The i_tracking figures, like the mismatch, test-mode and agreement
figures, come from the tracking sensor, whose C_N and dC are the kit's
MIM and follow the chip's C_off over the MIM corner. The raw I of a
separate sensor moves with the chip's MIM corner instead, so the
fixed_sensor figures below are read against the design equation at the
corner's MIM scale, and only (u1 - u2)/u3 cancels that move.

The mismatch samples print 0.157, 0.059, 0.076, 0.188, 0.323, 0.117,
0.117 and 0.287 % of full scale in samples 1 to 8. The stretch row
sndr_stretch (80 dB) reads the same SNDR and is missed at every corner.
The model bench also prints the figures of the next table, which hold no
row. The SNDR at dC full scale is about 11 dB below the row's -3 dBFS
figure, as the ideal loop gives (design review R39), and the in-band noise
below is an estimate from .noise and kT/C.

| model figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| model.sndr_dcfs_db, tone at dC full scale (-9.1 dBFS) | 68.1 | 67.7 | 68.1 | 70.2 |
| model.noise_ff, in-band noise referred to dC full scale | 0.070 fF | 0.073 fF | 0.070 fF | 0.055 fF |
| model.square_law_pct_fs, per-position loss at dc = 1 | 0.098 | 0.090 | 0.062 | 0.328 |
| model.g_to_i_pct, G_X 0.5 to 1.5 uS at 25 degrees | +2.37 | +1.99 | +2.21 | +2.58 |

The ratio error is worst at ff_hot, where the chip's capacitors sit 10 %
below the separate sensor's, the positions' C_xin differ most, and the
sense-node loss becomes the square law of design review R27 (0.33 % of
the 0.37 %). At ss_hot and ss_cold the worst point lies at the null of
the corner's i (dc = 0.94) with OTA1 at its 70 dB floor.

The agreement compares the state-corrected 64-cycle i of the tracking
sensor at dc = 1: the model reads 0.3457, 0.3399, 0.3447 and 0.3449 at tt,
ss_hot, ss_cold and ff_hot, the transistors 0.3446, 0.3325, 0.3410 and
0.3447. The model's fixed-sensor i is compared with the fixed_sensor bench
of the same CI run in the next table, because the agreement's tracking
sensor follows the MIM corner and cannot show the per-position loss
(design review R35).

| corner, dc | fixed_sensor bench i | model i | difference |
|---|---|---|---|
| ss_cold, 0 | -0.5821 | -0.5755 | 0.95 % FS |
| ss_cold, 1 | +0.0375 | +0.0399 | 0.34 % FS |
| ff_hot, 0 | -0.0384 | -0.0335 | 0.70 % FS |
| ff_hot, 1 | +0.7140 | +0.7102 | 0.54 % FS |

The model places the excitation phase at which G_X goes to q alone at
22.75 degrees at tt, while G steps on the transistors give 24.04 degrees
(note "Excitation phase at which G goes to q alone"), so its leak of G
into i at the benches' 25 degrees is about twice the transistors' (+2.37 %
against +1.20 % of full scale for a 1 uS step). The agreement point
carries 0.5 uS, where the difference is about 0.6 % of full scale. This
is listed as model_phase in `signoff/pending`.

The next table gives the rows of the project's own configuration, which
hold the input-range and sense-node budgets of the design, from the same
CI run (arrays extracted). The fixed_sensor row reads a separate sensor of
plain capacitors, whose raw I follows the chip's MIM corner, against the
design equation at that corner's MIM scale. The c_xin_spread row holds at tt, and the
other corners' figures are those that the same inmux runs print.

| row, figure | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| fixed_sensor, fixed_sensor.i_err_pct_fs (dc 0 and 1) | at most 5 % FS | | | 3.21 | 3.55 |
| c_xin_spread, inmux.c_xin_spread_pf | at most 0.1 pF at tt | 0.079 | 0.074 | 0.072 | 0.106 |
| sense_node_loss, kappa.w_kappa_pct | at most 1.5 % | 2.39 | 3.17 | 2.21 | 2.77 |
| u3_isolation, inmux.u3_change_pct_fs | at most 0.05 % FS | 0.0078 | 0.0086 | 0.0086 | 0.0071 |

The last table of this section gives the drawn cells. Each is signed off alone by its own
configuration of kind analog (DRC with the kit's KLayout deck, LVS by
netgen, and its row simulated on the extracted netlist), and each ends in
SIGNOFF PASS. The planted layout faults of the OTA (cascode gates on
nbias) and of caps_int1 (the centre C_fb unit wired as C_I1) are caught by
their rows. The figures come from the same CI run.

| cell | size | row, limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| ota | 112.3 um x 130.8 um | ota_dc_gain, at least 70 dB | 78.21 | 76.92 | 78.42 | 77.68 |
| caps_int1 | 153.8 um x 107.1 um | fb_ratio, C_fb/C_I1 against 0.5 within 0.05 % | +0.00011 | +0.00013 | +0.00013 | +0.00016 |
| caps_int1 | | dac_ratio, C_dac/C_I1 against 0.2 within 0.05 % | -0.00022 | -0.00027 | -0.00013 | -0.00044 |
| caps_int2 | 103.8 um x 115.1 um | s2_ratio, C_s2/C_I2 against 2 within 0.05 %, worse side | +0.00073 | -0.00066 | +0.00083 | +0.00090 |
| cap_test | 31.1 um x 10.3 um | charge_step, 0.110 pF to 0.140 pF | 0.1264 | 0.1388 | 0.1387 | 0.1140 |

The ratio errors are in percent. The plots `doc/ota_layout.png` and
`doc/caps_layout.png` show the drawn cells.

The tracking figure is the raw N = 8 word of the decimator, which moves
in steps of 2.2 % of full scale (one bit moves I by 2, and i = I/128 by
0.0156): at dc = 0.25 and 0.75 the design value lies 0.2 of a step from
a word, which reads 0.45 %, and at dc = 0.5 the word is exact. The mismatch row reads the state-corrected 64-cycle word,
which carries no quantisation, so its samples differ. The row is set
by the word's quantisation and not by the loop, as a 20 us copy of the deck at ff_hot
showed on the schematic (summing node within 0.9 mV of vcm before the fall
of ph2, v1 within 0.81 V). The test-mode step is worst at ss_hot, where the
OTA has its lowest g_m, and the shortfall is the gain of the charge
transfer. The fixed sensor reads i low in magnitude at both corners, by
3.7 % at ss_cold and dc = 0 and by 3.4 % at ff_hot and dc = 1 (i = 0.714
against 0.739, the largest input of the design), about the 1.31 w kappa
of the sense-node loss at those corners (2.9 % and 3.6 %). The settling of integrator 1 at ss_hot, read from the
waveform of the integrator bench with the arrays and the OTA extracted
(171.6 ns), slews for the first 5 ns with the summing node 170 mV to 180 mV
off vcm, falls to 10 % of the step with a time constant of 12 ns to 15 ns,
and then settles with a slower tail of 23 ns to 32 ns that sets the
0.1 % time. The sense-node loss misses its budget at every corner; the
note "Sense-node loss" gives the three attempts. The start-up figure is
set by the bench's 10.1 us supply ramp and the loop's first cycles after
it. A copy of the start-up deck at ss_cold that writes one row a cycle
(schematic OTA, arrays extracted, run at 09b9b50) shows the output common
modes pulled up to 0.88 V above vcm during the ramp, swinging to 0.16 V
below it as the ramp ends, and returning into the 50 mV band by cycle 24
(12 us) with a time constant of about 1.5 us (three cycles); the
bitstream then stays high from cycle 18 to cycle 27 while v2 is positive,
and its first fall, at 14.0 us, gives the figure. In the stability
bench the lowest margin is integrator 1's in the phi1 state at every
corner, the hold state with the largest feedback factor; the least, 71.9
degrees at ff_hot, comes at a crossover of 63.9 MHz, below those of tt
(73.1 MHz) and ss_cold (78.0 MHz), so there the phase of the OTA's higher
poles and not the crossover sets it. The DC gain is lowest at ss_hot,
76.9 dB, and 64.5 dB with one output held 0.8 V off vcm.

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

The CI run (`.ci/run`) on a clean clone of 259e7aa, with an empty HOME on
this host (8 cores), took 2656 s of wall time, of which the modulator's
sign-off took 2508 s, its two planted faults 49 s, and the test command,
the build and the four cell configurations the rest. This host took about
1.9 ms a Newton iteration with eight runs side by side, against the 3.8 ms
that the allowances assume for the slower hosts. At 3.8 ms the same
runs, 9.95 million iterations, would take about 630 CPU minutes, or
about 79 minutes on 8 cores before the block decks and the faults, within
the 100 minutes that CI may take. No work in it is duplicated: each row runs one word at
each of its corner and dc points, as the limits name them, and each word
starts after twice the slowest start of its deck. The 12 raw-word
tracking runs take 53 % of the iterations.

The table gives the Newton iterations and the CPU time of each run of the
same CI run, eight runs side by side, with the CPU seconds per simulated
microsecond and the allowance that `signoff/elebpsd.toml` gives the bench
(iterations x 3.8 ms x 1.25 at the slowest corner). For the whole-circuit
decks the CPU time is ngspice's own count, and for the model and
agreement benches the block runs' and the tracking run's own counts; the
other block decks print none, and their times are those of the run
folders (one thread each). The figures were read from the run logs of the
CI run.

| bench | runs | simulated | iterations | CPU per run | CPU per simulated us | allowance |
|---|---|---|---|---|---|---|
| tracking, N = 8 word | 12 | 146.2 us | 419,739 to 450,434 | 744 s to 938 s | 5.1 s to 6.4 s | 36 min |
| tracking, 64-cycle word (mismatch) | 8 | 49.7 us | 160,008 to 162,995 | 270 s to 302 s | 5.4 s to 6.1 s | 36 min |
| testmode | 4 | 79.2 us | 233,802 to 250,086 | 428 s to 445 s | 5.4 s to 5.6 s | 20 min |
| startup | 4 | 60 us | 169,084 to 181,109 | 292 s to 305 s | 4.9 s to 5.1 s | 15 min |
| fixed_sensor | 4 | 49.2 us | 156,703 to 158,045 | 296 s to 340 s | 6.0 s to 6.9 s | 13 min |
| power | 1 | 22 us | 77,709 | 146 s | 6.6 s | 7 min |
| agreement, block runs and tracking at dc = 1 | 4 | blocks and 49.7 us | 45,999 to 47,897 and 152,669 to 162,360 | 31 s to 37 s and 273 s to 317 s | | 17 min |
| model, block runs and the model | 4 | blocks | 45,999 to 47,897 | 35 s to 38 s (run folder) | | 5 min |
| inmux | 4 | 6 x 4 us | not printed | 138 s to 157 s | 5.8 s to 6.5 s | none set |
| kappa | 4 | 6.02 us | not printed | 74 s to 109 s | 12 s to 18 s | none set |
| integrator | 4 | 3.02 us | not printed | 24 s to 28 s | 8 s to 9 s | none set |
| ota_loop, ota_ac | 4 each | AC only | not printed | 1 s to 19 s | | none set |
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
The switch resistance budgets are missed at slow MOS and 125 C (document
"Crossing corners"), and 262 of 274 devices exceed an sg13_hv card limit
at ff_hot (document "Device rating"). The model's phase of the
conductance and its loop coefficient are listed as model_phase and
loop_coefficient. The five-step function row, the decimator's
self-checking bench and flow, and the datasheet are not built yet.
