# Sense-node capacitance of the idle position

The inmux bench at tt gave C_xin of 5.620 pF, 5.630 pF, 5.699 pF and 5.628 pF for positions 0 to 3 after the change below, and 5.302 pF in position 0 before it, a spread of 0.40 pF against the 0.1 pF that the sense-node budget allows (schematic, `signoff sim signoff/elebpsd.toml inmux --corner tt`). At ss_cold the same spread was 0.39 pF.

C_eq stands in for the sensor, the carrier capacitor and half of dC in positions 0 and 3. In position 3 the resistor pin brings its pad and the junctions of its two pin switches, 0.33 pF together, and in position 0 no pin is selected, so that capacitance was missing there alone.

The half-scale dummy (0.25 pF and its switch) now joins xin whenever sel0 is low, which is position 2, as before, and position 0. Position 0 no longer feeds the host ratio, so the dummy's exact value there only has to bring it within the band. The spread at tt is 0.079 pF, set by position 2, whose dummy switch adds about 0.07 pF over the half of dC that it replaces.
