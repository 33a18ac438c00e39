# Excitation phase at which G goes to q alone, model against transistors

## 1. What was seen

The tracking deck at tt (schematic OTA, extracted arrays, dc = 1, state-corrected 64-cycle words) and the model on the block-run parameters of tt (model/blocks.py as of 5f9eaec) give the G-only phase and the leak of G into i below. The G step is G_X from 0.5 uS to 1.5 uS.

| source | G step at 22.5 degrees | G step at 25 degrees | G-only phase | slope per degree |
|---|---|---|---|---|
| transistors | -0.01349 | +0.00838 | 24.04 | 0.0087 |
| model | -0.00174 | +0.01668 | 22.74 | 0.0074 |

## 2. Where the difference sits

The per-cycle rows of the four tracking runs (v1 and v2 at 246 ns, bit) were fitted to the loop equations with the input charge of integrator 1 as a free phasor. The fitted loops give back the transistor words within 0.0009. Against the model, the input charge of the transistors is turned by -0.9 degrees for the G step and by -1.1 degrees for the capacitive part, with its magnitude within 0.6 %.

A short deck of the input stage into integrator 1 with the loop open (v2 at vcm, the DAC bit toggling, the tracking sensor at dc = 1 and 22.5 degrees, 16 cycles, about 51,000 Newton iterations a run) confirms it. From v1 at 246 ns, the G step lags the model by 0.94 degrees at 0.999 of its magnitude. The charge integrated through the transfer switch is not used, because the gear steps at the phase edges make that integral inexact.

## 3. Terms the model lacks

Four terms of the input stage follow from the circuit and the bench. The table gives the turn of each against the model, at 22.5 degrees.

| term | G step | capacitive part | magnitude |
|---|---|---|---|
| C_fb and C_dac leave the summing node at the fall of ph2 and are reset to vcm, losing (C_fb + C_dac) v_x(t2) as C_xin does | -0.23 | -0.23 | -1.0 % |
| the pin and C_off switches (300 ohm) hold R_on I of the carrier currents on the island at t1 and t2 | -0.15 | -0.38 | 0 |
| the xin reset switch (300 ohm) adds to z_vcm at t1 | -0.16 | -0.16 | +0.7 % |
| the bench's 50 ohm on excp and excn, loaded by the branch capacitors | -0.04 | -0.23 | 0 |
| together | -0.59 | -1.00 | -0.3 % |

The switch instants are not a cause. The main phases have 0.5 ns edges and ph1b trails ph1 by 0.23 ns, so the transmission gates open within about 0.5 ns of the vdd/2 crossings (0.1 degrees).

## 4. Result and open part

With the four terms the model's G-only phase moves from 22.74 to 23.34 degrees. The table compares the model with these terms and the transistors.

| theta | model 0.5 uS | model 1.5 uS | model step | transistors 0.5 uS | transistors 1.5 uS | transistors step |
|---|---|---|---|---|---|---|
| 22.5 | 0.33258 | 0.32650 | -0.00607 | 0.33667 | 0.32318 | -0.01349 |
| 25.0 | 0.34226 | 0.35448 | +0.01222 | 0.34457 | 0.35295 | +0.00838 |

Two parts remain unexplained. The input stage turns the G charge by about 0.35 degrees more than the four terms give. The loop adds about 0.3 degrees and the steeper slope. The fitted loops show a DAC charge of 1.006 Q_FS, of which about 0.0066 Q_FS reaches C_I1 after C_s2 has sampled v1 at the fall of ph2e, a C_fb charge about 0.2 % high, and an integrator 2 transfer of 0.995 of v1 as the rows read it. A late DAC and C_fb charge of these sizes in the model's loop moves the G-only phase the wrong way, so these fits do not yet give a model term. The 1 % magnitude of the plate term also lowers the model's i by 0.004 against the transistors, which the loop terms above would have to make up.

## 5. Status

The four terms are not in the model yet, because the switch resistances must come from a block run of the input stage at each corner rather than from fixed values. Until then the model's G leak into i at the benches' 25 degrees is about twice the transistors' (+2.37 % of full scale at tt against +1.20 %), and its I offset at G_X = 0.5 uS about +0.008 against +0.004. The agreement row is not affected much, because it compares one point (dc = 1, G_X = 0.5 uS), where the model reads 0.34566 and the transistors 0.34457 at tt. The item stands in signoff/pending as model_phase. The fitted loop coefficient product, 0.25 % low, would move the notch by about 800 Hz against the 320 Hz budget, and is not checked by any run yet.
