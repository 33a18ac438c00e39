# First step of the whole-circuit runs

The CI run of 8e2d764 (arrays extracted, OTA on its schematic) lost the test-mode run at ss_hot, which stopped at 5 ps with "timestep too small" on the internal gate node of a dummy of the xin reset switch. The same deck had started at ss_hot before the arrays were extracted, and 3 us copies of the whole-circuit decks showed such stops moving from deck to deck and corner to corner with changes far from the node named, so the first Newton steps from the `uic` state, with every node at 0 V and the supplies at their final values, sit on an edge.

Starting the phase lines in the phi2 state (`.ic` on the eight phase lines) still lost 4 of 48 short runs (tracking and power at ss_hot). The PSP instances have internal gate nodes behind their gate resistance that carry no capacitance of their own, and ngspice's `cshunt` option puts a capacitor from every node to ground. With 1 fF on every node (`cshunt=1e-15` in the sign-off options) all 48 short runs of the tracking, test-mode, fixed-sensor and power decks at dc = 0.25, 0.5 and 0.75 and the four corners start. 1 fF is below the wiring estimates of every net of the modulator (10 fF to 50 fF).
