# Input-stage deck without the sensor's parameters

The input-stage deck stopped at parsing with "Undefined parameter [dc]" and
"[supply_start]". It includes the bench sensor, whose excitation and supply
sources use both, and only the whole-circuit decks set them. No row uses the
input-stage deck, so CI did not run it and the break went unseen from the
commit that made the excitation ramp with the supplies until a `signoff sim`
of the deck at tt.

The deck now sets `dc = 0.5` (mid-scale, where the sense-node capacitances
are compared) and `supply_start = 1` above the include, as the other decks
do. At tt it gives C_xin of 5.30 pF to 5.70 pF over the four positions and
an R_on of 120 ohm from xin to the summing node.
