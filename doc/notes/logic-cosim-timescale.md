# Time reversal in the d_cosim bridge

The power bench at tt printed "Error: time reversal (5.0761981e-05 ->
5.076188357e-05) in Icarus Shim VPI!" 34 times after the decimator reset was
released, which voids the run. ngspice backs up a rejected time step, while
Icarus has already advanced, and the shim reports any backup longer than one
tick of the Verilog time precision. With `timescale 1ns / 1ps` that tick was
1 ps, and the backups were about 0.1 ns.

The decimator is written with `timescale 1ns / 1ns`, so a backup within one
nanosecond is accepted. The decimator has no delays of its own, and the
words and strobes of the smoke deck were unchanged (`words = 3`,
`failures = 0`). A precision of 10 ns or 1 us moved or lost the strobes in
the same deck, so it was not taken.
