# Timestep too small at clock edges

The tracking deck at tt stopped with "Timestep too small; time = 1.55e-05"
with both integration methods. The failing time was always a corner of the
clock source (15.5 us, or 10.0 us where the supply ramp ended on a clock
edge), and the run had taken a long step just before it.

Three settings were changed, each checked on the first 16 us of the deck.
`.option interp` was removed, because with it ngspice failed at the edge in
every try; the decks now `linearize` the saved vectors after the run to keep
the 2 ns rows. The supply ramp ends at 10.1 us, off the 250 ns grid of the
clock corners. The step ceiling is 10 ns instead of 50 ns, and with it the
same deck passed 15.5 us, where the trapezoidal method and a tighter
`xtrtol=3` still failed. `method=gear` is set in the configuration.
