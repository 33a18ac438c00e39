# Bus coupling in the integrator 1 array

The first drawn caps_int1 ran its bottom-plate buses on Metal4 under every
column that holds a working unit, one bus per net, with the TopMetal2
top-plate buses above and a Metal5 strip on vss in each gap between rows. Its extracted netlist gave C_dac/C_I1 0.072 % high
and C_fb/C_I1 0.033 % high (AC cross-check at tt on the extracted netlist),
against the bound of 0.05 %.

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
TopVia2 at the same place. After the change caps_int1 gives 0.017 % and
0.009 %, and caps_int2, drawn the same way, 0.012 % and -0.019 % (signoff
run at tt, extracted layouts).
