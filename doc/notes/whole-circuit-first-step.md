# First step of the whole-circuit runs

The CI run of 8e2d764 (arrays extracted, OTA on its schematic) lost the test-mode run at ss_hot, which stopped at 5 ps with "timestep too small" on the internal gate node of a dummy of the xin reset switch. The same deck had started at ss_hot before the arrays were extracted, and 3 us copies of the whole-circuit decks showed such stops moving from deck to deck and corner to corner with changes far from the node named, so the first Newton steps from the `uic` state, with every node at 0 V and the supplies at their final values, sit on an edge.

Starting the phase lines in the phi2 state (`.ic` on the eight phase lines) still lost 4 of 48 short runs (tracking and power at ss_hot). The PSP instances have internal gate nodes behind their gate resistance that carry no capacitance of their own, and ngspice's `cshunt` option puts a capacitor from every node to ground. With 1 fF on every node (`cshunt=1e-15` in the sign-off options) all 48 short runs of the tracking, test-mode, fixed-sensor and power decks at dc = 0.25, 0.5 and 0.75 and the four corners start. 1 fF is below the wiring estimates of every net of the modulator (10 fF to 50 fF).

With integrator 2 taking v1 from v1n alone (note "Output common mode of OTA1 in v1"), 3 us copies of the tracking, test-mode, power and fixed-sensor decks at dc = 0 to 1 and the four corners (80 runs, `signoff sim` of a probe configuration under build/) lost every run at ss_hot and two fixed-sensor runs at ff_hot, again at 5 ps with "timestep too small" at the ground source. Moving the end of the positive half's transfer to ph1e moved the stops to nine runs at ss_hot, ss_cold and ff_hot. The decks now give the transient a 0.1 ns print step instead of 2 ns, which makes ngspice's first time step twenty times smaller, and all 80 short runs start. The later steps are set by the truncation error and the 10 ns ceiling as before (20,496 against 20,840 iterations in the 3 us tracking copy at tt), and the sample rows read the linearized waveform on the grid that the run gives.
