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
   clk ─► clkgen (ph1, ph2, early phases)       bias (10 uA) ─► OTAs
   bs ─► lshift ─► iq_decimator (I, Q words, valid, exsync)
```

## 2. Results

The table gives the figures of the first cut on the schematic netlists with
estimated wire loads. The rows with a CI figure come from `signoff run
signoff/elebpsd.toml` in the last CI run on a clean clone (its
`spec/values.csv` and, for startup, its run logs; commit f605407). The
whole-circuit runs do not fit CI (section 4), so their figures at tt come
from `signoff sim` of the same decks with a longer allowance
(`benches/long.toml`, run by `make long`). The power figure is that of vdd
and vddd while the modulator runs; the vddd part covers the level shifters
only, because the decimator runs as RTL in Icarus.

| row | limit | tt | ss_hot | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| ota_gain, ota_ac.gain_db | at least 60 dB | 78.2 | 76.9 | 78.4 | 77.7 | CI |
| ota_pm, ota_loop.pm_deg | at least 55 deg | 74.2 | 76.7 | 74.9 | 73.9 | CI |
| cmfb_pm, ota_loop.cm_pm_deg | at least 55 deg | 73.8 | 74.0 | 73.7 | 73.8 | CI |
| integrator_settling, integrator.settle_ns | at most 200 ns | 145.3 | 159.2 | 139.6 | 150.7 | CI |
| logic_reset, logic.reset_unknowns | 0 | 0 | | | | CI, RTL (Icarus) |
| power, power.total_mw | at most 3.3 mW | 2.901 | | | | CI |
| startup, startup.settle_us | at most 50 us | 13.0 | 17.0 | stops at 23.26 us | 14.0 | CI run logs (no row value, one corner gave none) |
| i_tracking at dc = 0.75, tracking.i_err_pct_fs | at most 5 % FS | 0.45 | not run | not run | not run | signoff sim |
| testmode_step, testmode.step_err_pct | at most 10 % | 2.28 | not run | not run | not run | signoff sim |
| function_tt, function.err_max_pct_fs | at most 5 % FS | 2.68 | | | | signoff sim |
| sndr, ratiometric, model_agreement | see limits | not built | | | | model |

The tracking run (position 1 at dc = 0.75, 180 us) gave a raw N = 8 word of
22, i = 0.1719 against 0.175 by design. The test-mode run gave a step of
0.1710 against 0.175 between its state-corrected words. The function run
(positions 3, 2, 1, 2 with C_test and 0, one 256-cycle word each after 100
start-up cycles, 690 us) gave a worst raw-word error of 2.68 % of full
scale, a peak first-integrator state of 2.59 Q_FS and (u1 - u2)/u3 =
0.1923 + j 0.7512 against 0.1910 + j 0.7500 by design, 0.13 % of full
scale. These three runs are `signoff sim` of the benches of
`benches/long.toml`, the commands of `make long`, on commit 1664c15; the
later commits change the startup deck, add that configuration and its make
target, and edit the documents and `signoff/pending`, not the circuit.

## 3. Use

The main job is one whole-circuit conversion at tt, position 1 at 75 % of
dC full scale. It writes the bitstream, the I and Q words and a spectrum
plot to `build/convert/`, and takes about 35 minutes of CPU.

```
make convert
```

The test command runs the measurement tests, the decimator's reset bench in
Icarus and `signoff run` on every configuration in `signoff/`.

```
make check
```

The function, tracking and test-mode runs that do not fit CI run at tt,
three at a time, with `make long`; it takes about two hours.

```
make long
```

The required tools are `signoff` (the sign-off command of this machine),
ngspice with the kit's OSDI models, xschem, Icarus Verilog, GNU make and
Python 3 with numpy, scipy, matplotlib and pytest. `.ci/run` installs the
Python packages into `build/venv` and fails when a machine tool is missing.

## 4. Simulation time

The table gives the CPU time of each bench at tt, one thread per run, with
up to eight runs sharing the machine: the short benches and power from the
CI run on a clean clone of 1664c15, startup (with its 2 ns step ceiling)
from the CI run on a clean clone of f605407, and the long runs from
`signoff sim` on 1664c15 with three runs at a time.

| bench | simulated | CPU at tt | CPU per simulated us |
|---|---|---|---|
| ota_ac | AC | 3 s | |
| ota_loop | AC, four states | 51 s | |
| integrator | 3.0 us | 79 s | about 26 s |
| power | 82 us | 1133 s | 13.8 s |
| startup | 60 us | 794 s | 13.2 s |
| tracking | 180 us | 2091 s (wall) | 11.6 s |
| testmode | 307 us | 3408 s (wall) | 11.1 s |
| function | 690 us | 7977 s (wall) | 11.6 s |

The whole modulator runs at about 11 s to 14 s of CPU per simulated
microsecond, against the 1.3 s of the plan. The clock generator with RC
delays, the shared phase complements and the merged input switches cut
about a fifth; with ideal clock sources the rest of the circuit alone
still needs about 6 s. The function run (690 us) needs about two hours,
which does not fit its 60-minute allowance or a CI run, so CI holds the
tracking, test-mode and function runs to 5 minutes and their rows stand in
`signoff/pending` with the figures of section 2.
The note "CPU time of the whole modulator" splits the cost and records the
attempts.

The last CI run, on a clean clone of f605407, took 1602 s of wall time on
8 cores (SIGNOFF OPEN, exit 0), most of it the capped whole-circuit runs
and the startup and power runs.
