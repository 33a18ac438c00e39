# Start of the whole-circuit runs

The first tracking run at tt stopped before its first time point: the
operating point failed through gmin and source stepping. The switched
capacitor plates, the summing nodes and the CMFB nodes have no DC path in a
held phase, and the latches have no defined state, so the modulator has no
operating point to find.

Every whole-circuit deck now starts from zero with `uic`. The supply and the
references reach their final value over 10.1 us from the fraction
`supply_start` that the deck sets (1 for the benches that measure words, 0
for the startup bench), and the bench carries 10 nF of board decoupling on
each supply and reference. `rshunt=1e12` gives every node a path to ground
that moves no charge that a word can see (1.5 pA, below 1 aC in a phase).
