# Reading charge in the capacitor benches

The first ratio deck held the tied top plates with a 0 V source and took
each step's charge with `meas ... integ` of its current. At the four
corners of caps_int1 the C_fb/C_I1 error came out at 0.013 % to 0.057 %
with no order in the corners, while an AC run on the same extracted netlist
gave 0.033 % at tt. The scatter of the integral, about 0.02 %, was as large
as the bound allows.

The decks now hold the summing node with an ideal charge amplifier (a gain
of 1e9 with an ideal 10 pF feedback capacitor) and read the charge from its
output after each step has settled. Because the summing node carries only
capacitors, its charge is kept exactly by any integration method, and the
result agrees with the AC run within 0.0001 %.

Two further details were met on the way. With the feedback capacitor alone
the operating point had no DC path at the summing node, and signoff noted
that it converged only through ngspice's transient fallback, so a DC path
is given across the capacitor. A path of 1 Gohm leaked 0.0015 % of the
C_dac charge between readings, so 1 Tohm (a 10 s time constant) is used.
A sign slip in the first deck tested the held-source current for a
negative charge, so nothing was printed and signoff failed the rows for a
missing value.
