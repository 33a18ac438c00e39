# Sourcing a control script inside a loop

The input-stage deck measures the charge of four phi2 windows in two loops, one over the positions and one over the two ends of the unselected sensing branch. A first way to write that measurement once put the `save`, `tran` and four `meas` lines in a file that both loops read with `source`, as the whole-circuit decks read `benches/rows.control` at their ends. ngspice's `source` loads the file as a new circuit, so the `alterparam` and `reset` of the next pass acted on an empty one, and the run at tt printed "parameter 'psel0' not found" and no figure.

The deck now runs one loop of six passes (the four positions at mid-scale, then the resistor position at dC 0 and at full scale) around one transient and one set of window measures. It gave the same C_xin spread and u3 change as before at tt and ss_cold. `source` stays where nothing follows it but reading the vectors that the run left.
