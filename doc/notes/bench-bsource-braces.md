# Braced parameters in a B-source

The bench excitation became a B-source, so that it can ramp with the
supplies in the startup bench. Written as
`V = ({supply_start} + {1 - supply_start} * min(time / 10.1e-6, 1)) * ...`,
it gave twice the amplitude at t = 0 with supply_start = 1 (3.85 V where
1.92 V was meant, 4.9 V at its peak in a 4 us check deck), and the tracking
deck at ff_hot stopped on its first step. ngspice pastes the braced
expression into the B-source as text, so `1 + 1 - 1 * min(...)` was
evaluated. Each braced expression in a B-source now sits in parentheses,
and the check deck gives 0.5 V to 2.5 V with supply_start = 1 and a ramp
from 0 V with supply_start = 0.

The whole-circuit decks with supply_start = 1 also stopped at ff_hot on the
first step with the correct excitation: with `uic` the decoupled supply
nodes start at 0 V while the excitation lifts the sense pins to about
1.9 V, which forward-biases the pin switches. The bench sets `.ic` on the
supply and reference nodes at the value their sources start from.
