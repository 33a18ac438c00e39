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

The table gives the figures of the first cut on the schematic netlists with
estimated wire loads. Every row but function_tt comes from `signoff run
signoff/elebpsd.toml` in the CI run on a clean clone of 6fa164d (its
`spec/values.csv`, worst over dc and mismatch samples at each corner). The
function run does not fit CI (section 4) and comes from `make long` at tt.
The power figure is that of vdd and vddd while the modulator runs, and the
vddd part covers the level shifters only, because the decimator runs as
RTL in Icarus. The resonator is not drawn yet, so testmode_step and
integrator_settling are schematic figures although their rows name the
extracted resonator.

| row, figure | limit | tt | ss_hot | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| ota_gain, ota_ac.gain_db | at least 60 dB | 78.2 | 76.9 | 78.4 | 77.7 | CI |
| ota_pm, ota_loop.pm_deg | at least 55 deg | 73.9 | 76.5 | 74.7 | 73.5 | CI |
| cmfb_pm, ota_loop.cm_pm_deg | at least 55 deg | 73.5 | 73.8 | 73.5 | 73.5 | CI |
| integrator_settling, integrator.settle_ns | at most 200 ns | 143.2 | 157.0 | 137.6 | 149.2 | CI |
| startup, startup.settle_us | at most 50 us | 12.5 | 12.5 | 14.0 | 14.0 | CI |
| i_tracking, tracking.i_err_pct_fs | at most 5 % FS | 1.79 | 0.45 | 0.45 | 1.79 | CI |
| i_tracking_mismatch (4 samples) | at most 5 % FS | 1.79 | | | | CI |
| testmode_step, testmode.step_err_pct | at most 10 % | 0.50 | 2.83 | 0.55 | 0.62 | CI |
| power, power.total_mw | at most 3.3 mW | 2.889 | | | | CI |
| logic_reset, logic.reset_unknowns | 0 | 0 | | | | CI, RTL (Icarus) |
| function_tt, function.err_max_pct_fs | at most 5 % FS | 4.46 | | | | `make long` |
| sndr, ratiometric, model_agreement | see limits | not built | | | | model |

The tracking figure is the raw N = 8 word of the decimator, which moves in
steps of 1.12 % of full scale. Its worst cases (tt and ff_hot at
dc = 0.75) are words of 24 against 22.4 by design. The state-corrected i of
the same words, which removes the word's end terms, is 0.1788 and 0.1800
against 0.175 (0.54 % and 0.72 %), and the worst state-corrected figure
over all runs is 1.72 % (ff_hot, dc = 0.25). The four mismatch samples at tt
give the same raw word and state-corrected errors of 0.59 % to 0.83 %. A
20 us copy of the tracking deck at ff_hot (dc = 0.75) that saves the
summing node and the phases shows the summing node within 0.9 mV of vcm
5 ns before the fall of ph2, v1 within 0.81 V and v2 within 0.77 V
differential, and 6.7 ns of non-overlap, so the row is limited by the word
quantisation and not by the loop.

The test-mode step is worst at ss_hot (0.1700 against 0.175), where the
OTA has its lowest g_m. The same kind of copy at ss_hot shows the summing
node within 1.2 mV of vcm before the fall of ph2 and v1 within 0.70 V, so
the 2.8 % is the gain of the charge transfer (sense-node loss and settling
at the slowest corner), well inside the 10 % of the row.

The function run (positions 3, 2, 1 at 75 % of dC with G_X 0.5 uS, 2 with
C_test, and 0, one 256-cycle word each after a wait of 32 cycles, 657.2 us)
gave a worst raw-word error of 4.46 % of full scale, the I word of the
resistor position (4 against 0, state-corrected 0.024), a peak
first-integrator state of 2.63 Q_FS and (u1 - u2)/u3 = 0.1902 + j 0.7503
against 0.1910 + j 0.7500 by design, 0.08 % of full scale. It is the
function deck of `make long`, run at tt with `signoff sim` on the circuit
and decks of commit 5532df5. The circuit is that of the CI run, and the
later commits add the bench breakpoints of the first 3 us, set the
allowances and edit documents.

## 3. Use

The main job is one whole-circuit conversion at tt, position 1 at 75 % of
dC full scale. It writes the bitstream, the I and Q words and a spectrum
plot to `build/convert/`, and takes about 440,000 Newton iterations (about
15 minutes on one thread).

```
make convert
```

The test command builds the Python environment in `build/venv`, runs the
measurement tests, the decimator's reset bench in Icarus and `signoff run`
on every configuration in `signoff/`.

```
make check
```

The function run does not fit CI and runs at tt with `make long` (about
1.93 million iterations, an hour on one thread). `make cpu` prints the cost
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

The required tools are `signoff` (the sign-off command of this machine),
ngspice with the kit's OSDI models, xschem, Icarus Verilog, GNU make and
Python 3 with its venv module. `make venv`, on which `make check` and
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

The table gives the Newton iterations and the CPU time of each
whole-circuit run in the CI run on a clean clone of 6fa164d, eight runs
side by side on 8 cores (about 2 ms an iteration there), and the
allowance that `signoff/elebpsd.toml` gives it (iterations x 3.8 ms x
1.25 at the slowest corner).

| bench | simulated | iterations, four corners | CPU per run | allowance |
|---|---|---|---|---|
| tracking (12 runs and 4 samples) | 146.2 us | 426,474 to 450,896 | 828 s to 925 s | 36 min |
| testmode | 79.2 us | 237,658 to 247,762 | 395 s to 417 s | 20 min |
| startup (2 ns step ceiling) | 60 us | 211,486 to 220,739 | 335 s to 340 s | 18 min |
| power (tt) | 22 us | 76,066 | 134 s | 7 min |
| function (`make long`, tt) | 657.2 us | 1,932,459 | 3131 s | outside CI |

The CI run on a clean clone of 6fa164d took 2263 s of wall time on 8 cores
and ended in SIGNOFF OPEN (exit 0). A later one on b7ac320, whose changes
since are documents, reason texts and labels, took 2185 s with the same
figures. The rows still open are listed in
`signoff/pending`.
