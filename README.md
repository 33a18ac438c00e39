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

The table gives the figures of the first cut, from `signoff run
signoff/elebpsd.toml` in the last CI run on a clean clone (its
`spec/values.csv`), on the schematic netlists with estimated wire loads. The power figure is that of vdd and vddd while the
modulator runs; the vddd part (85 nW) covers the level shifters only,
because the decimator runs as RTL in Icarus. The other whole-circuit rows
have no figure in CI yet (section 4).

The first whole-circuit conversion (`make convert`, tt, position 1 at
dc = 0.75, excitation phase 0) ran the loop stably and gave a raw N = 8 word
of i = 0.0625 and q = 0.266 (state-corrected 0.0665 and 0.269) against
i = 0.175 by design, a tracking error of 16.1 %. The magnitude was within
4 % of the design value and the charge landed 25 degrees away from I. Two
70 us runs of the
same deck at tt (ngspice on the generated conversion deck, +25 and -25
degrees) gave state-corrected words over cycles 60 to 123 of i = 0.1738 and
q = 0.2175 at +25 degrees (design 0.175 and 0.2228) and i = -0.054 at -25
degrees. With +25 degrees in the bench sensor, the power deck stopped with
"timestep too small" at 37.75 us at tt in CI, so the bench keeps a phase of
0 until that failure is mended, and the tracking rows read the rotated
word.

| row | limit | tt | ss_hot | ss_cold | ff_hot | view |
|---|---|---|---|---|---|---|
| ota_gain, ota_ac.gain_db | at least 60 dB | 78.2 | 76.9 | 78.4 | 77.7 | schematic |
| ota_pm, ota_loop.pm_deg | at least 55 deg | 74.1 | 76.6 | 74.8 | 73.8 | schematic |
| cmfb_pm, ota_loop.cm_pm_deg | at least 55 deg | 73.6 | 73.9 | 73.5 | 73.7 | schematic |
| integrator_settling, integrator.settle_ns | at most 200 ns | 145.7 | 159.3 | 140.0 | 152.5 | schematic |
| logic_reset, logic.reset_unknowns | 0 | 0 | | | | RTL (Icarus) |
| startup, startup.settle_us | at most 50 us | no figure (timestep too small at 37.75 us) | | | | schematic |
| power, power.total_mw | at most 3.3 mW | 2.855 | | | | schematic |
| i_tracking at dc = 0.75, tracking.i_err_pct_fs | at most 5 % FS | 16.1 at phase 0 (`make convert`, see above) | pending | pending | pending | schematic |
| function_tt, testmode_step | see limits | pending | pending | pending | pending | schematic |
| sndr, ratiometric, model_agreement | see limits | not built | | | | model |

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

The required tools are `signoff` (the sign-off command of this machine),
ngspice with the kit's OSDI models, xschem, Icarus Verilog, GNU make and
Python 3 with numpy, scipy, matplotlib and pytest. `.ci/run` installs the
Python packages into `build/venv` and fails when a machine tool is missing.

## 4. Simulation time

The table gives the CPU time of each bench at tt, one thread per run.

| bench | simulated | CPU at tt | CPU per simulated us |
|---|---|---|---|
| ota_ac | AC | 3 s | |
| ota_loop | AC, four states | 52 s | |
| integrator | 3.0 us | 59 s | about 18 s |
| power | 82 us | 916 s | 11.2 s |
| tracking (`make convert`) | 180 us | 2148 s | 11.9 s |

The whole modulator runs at about 11 s of CPU per simulated microsecond
(measured on 16 us of the tracking deck at tt with `method=gear`,
`reltol=1e-3` and a 10 ns step ceiling), against the 1.3 s of the plan. A
tracking run then needs about 33 minutes, the test-mode run 56 minutes and
the function run about 130 minutes, which does not fit the function bench's
60 minutes or a CI run. CI holds each of these runs to 5 minutes, so their
rows stand in `signoff/pending` until the CPU per microsecond is cut.

The last CI run on a clean clone took 1649 s of wall time on 8 cores, most
of it the capped whole-circuit runs.

Looser settings were tried and stop the run with "timestep too small" at a
clock edge: the trapezoidal method, `.option interp`, a 50 ns step ceiling,
and a supply ramp that starts from zero (the startup bench keeps that ramp).
