# Wiring coupling in the capacitor arrays

The first drawn caps_int1 ran its bottom-plate buses on Metal4 under every
column that holds a working unit, one bus per net, with the TopMetal2
top-plate buses above and a Metal5 strip on vss in each gap between rows.
Its extracted netlist gave C_dac/C_I1 0.072 % high and C_fb/C_I1 0.033 %
high (AC cross-check at tt on the extracted netlist), against the bound of
0.05 %.

A bus has the same length for every net, so the charge it couples from its
bottom-plate net into the top-plate buses above (through the gaps between
rows) does not scale with the net's units. It adds the same amount to C_dac
(2 units), C_fb (5) and C_I1 (10), and so weighs five times more in C_dac
than in C_I1. In an extraction with the strips 0.5 um from the plates, the
coupling from each bottom-plate net to the tied top plates came to 1.25 fF
per unit for C_I1, 1.33 fF for C_fb and 1.42 fF for C_dac.

The bottom-plate buses were moved down to Metal3 and shielded on vss: a
Metal4 strip under each gap between rows, 0.5 um wider than the gap on each
side, and a Metal5 strip in the gap, tied to the Metal4 by Via4 and to the
dummy ring at both ends. Every working unit still has one Via4 and one
TopVia2 at the same place. After that change caps_int1 gave 0.017 % and
0.009 %, and caps_int2, drawn the same way, 0.012 % and -0.019 % (signoff
run at tt, extracted layouts).

The rest came from the edges of the bottom plates, which the generator
draws 0.8 um beyond its TopMetal1. The TopMetal2 buses of the other nets
cross those edges, and the neighbouring top plates see them, so 1.03 fF
coupled from the C_fb bottom plates into the C_I1 top plate. That charge
also reaches the summing node in ph1, when the C_fb top plate is on vcm.
Each top plate is now widened on TopMetal1 over its whole bottom plate,
which gives every unit the same 1.44 fF of plate-to-plate wiring and leaves
0.013 fF from the C_fb bottom plates to the C_I1 top plate. The final
figures are 0.0001 % (C_fb/C_I1) and -0.0002 % (C_dac/C_I1) for caps_int1,
and 0.0007 % and -0.0006 % (C_s2/C_I2 of the two sides) for caps_int2, from
signoff run at tt on the extracted layouts.
