# Sense-node loss

The kappa bench drives position 1 at full-scale dC into integrator 1 with its OTA, reads the summing node and the branch current just before each early fall of phi2 over eight cycles (1 ns ahead in the runs below, 3 ns ahead since the input stage moved to the early phases, note "Sample instant of the sense-node loss"), fits the summing-node voltage to an offset, the branch current and v1 (the last term is the OTA's finite gain, which the model carries apart), and takes kappa as C_xin times the current term. The sense-node budget asks for w kappa of at most 1.5 % at every corner. The first cut misses it at every corner.

The table gives w kappa of the first cut, from `signoff sim signoff/elebpsd.toml kappa` on c1cb55a, with the arrays extracted and the OTA, input stage, clock and bias on their schematics.

| corner | C_xin | kappa | w kappa |
|---|---|---|---|
| tt | 5.894 pF | 7.57 ns | 2.38 % |
| ss_hot | 6.112 pF | 9.93 ns | 3.12 % |
| ss_cold | 6.114 pF | 7.05 ns | 2.21 % |
| ff_hot | 5.681 pF | 8.77 ns | 2.76 % |

With the drawn OTA extracted as well, the same bench gave 2.46 %, 3.21 %, 2.27 % and 2.86 %. With every cell on its schematic, tt gave 2.27 %. The input device of OTA1 has g_m = 2.15 mS at 118 uA (g_m/I_D = 18 per volt) at tt, and its output carries C_s2 (1.09 pF), the 0.50 pF load capacitor of the OTA cell and the CMFB capacitors against C_I1 = 2.73 pF, so the summing node needs i (1 + 2 C_L/C_I1)/g_m with a factor near 2.3.

The deck then took the supplies, the C_s2 load and the operating point from the include that the integrator deck shares, which adds the integrator deck's 10 fF of wiring on each C_s2 plate. The CI run of 09b9b50 gave 2.39 % at tt, 3.17 % at ss_hot, 2.21 % at ss_cold and 2.77 % at ff_hot.

## Attempts

Each attempt was simulated on a copy of the kappa run and then taken back, because none meets the row at every corner.

1. OTA1 on bias references of its own at 1.53 times the current (0.58 mA, the plan's 0.55 mA), with OTA2 at 0.65 times (0.25 mA), so that the power row keeps its margin. w kappa is 1.71 % at tt and 2.52 % at ss_hot. The OTA gain stays at 73.8 dB or more and the phase margins at 71.9 degrees or more, but the gain with the outputs 0.8 V off vcm falls to 55.2 dB at ss_hot (74.0 dB at tt on the first cut), because the PMOS sources run out of headroom at the larger current.
2. Attempt 1 with the OTA's 0.50 pF load capacitors taken off the outputs in phi2, where the plan wants that load only in phi1. w kappa is 1.47 % at tt (not run at the other corners). A phi1-only load needs a switch in series with each capacitor, inside the drawn OTA or in the integrator, and the phase margin of integrator 1 in phi1 then has to be run again.
3. Attempt 2 with C_s2 and C_I2 halved (two units each), which keeps the loop coefficient and halves the load that integrator 2 puts on v1 in phi2. w kappa is 1.80 % at ss_hot (not run at the other corners), against 3.21 % for the first cut.

The three changes together still miss 1.5 % at ss_hot, where g_m is lowest. Meeting it at every corner needs about twice the g_m per unit of current that the input pair has at tt, that is an input pair nearer weak inversion with a larger area, or less capacitance on xin than the 5.7 pF to 6.1 pF of the sensor, the carrier capacitor and the switches that the 200 ohm budget for R_on sets. The row stays open with the first cut's figures.
