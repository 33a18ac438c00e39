# Whole-circuit starts with the extracted OTA

With the drawn OTA's extraction (fingers merged, `make extracted`) in the models configuration, the tracking deck at ff_hot (dc = 0.75) and the fixed-sensor deck at ff_hot (dc = 0 and 1) stopped on their first step, at 5 ps, with "timestep too small" at the ground source or at a gate node of the input stage. A full tracking run at ss_cold went to its end with the same netlists (435,889 iterations, i_err 0.45 % of full scale).

3 us copies of the tracking, test-mode and fixed-sensor decks at dc = 0 to 1 (`signoff sim` of a probe configuration under build/) show the pattern:

| netlist of the models configuration | short runs that start |
|---|---|
| OTA extracted, arrays extracted | tracking (dc = 0.75) and fixed sensor (dc = 0 and 1) fail at ff_hot; test mode at ff_hot and tracking at tt (dc = 0.25) start |
| the same, excitation nodes starting at their sources' first value | every ff_hot run starts; 24 of 80 fail, among them every tt test-mode run and four of five tt tracking runs |
| the same without the excitation change, coupling capacitors under 0.1 fF dropped from the OTA | 10 of 10 start at tt, 6 of 30 at ff_hot and ss_hot |
| OTA on its schematic, arrays extracted | 40 of 40 start at the four corners |

The stop comes on the first Newton steps from the `uic` state, where every node of the OTA starts at 0 V with the supplies at their final values, and whether a run gets through depends on details far from the OTA. The models configuration therefore keeps the OTA on its schematic. The drawn OTA is signed off extracted in its own configuration, and its use in the whole-circuit runs is listed as open. A start from an operating point, or a short supply ramp with a step ceiling as in the startup deck (which starts at every corner with the extracted OTA), are the ways left to try.

These runs were made before the sign-off options put 1 fF from every node to ground (note "First step of the whole-circuit runs"), which cured the same kind of stop with the arrays extracted.

With that 1 fF, 3 us copies of the decks of 09b9b50 with the OTA extracted (fingers merged, given to signoff as the cell's `extracted` netlist in a probe configuration under build/) started in 21 of 27 runs. Every run at ss_hot, ss_cold and ff_hot started (tracking at dc = 0.25, 0.5 and 0.75, test mode, power, fixed sensor at dc = 0 and 1), and so did test mode at tt. The six others, tracking (three dc values), power and the fixed sensor (two) at tt, stopped at 5 ps with "timestep too small" at the ground source. Each of two changes, tried apart, started the four tt runs made again (tracking at dc = 0.25 and 0.75, power, fixed sensor at dc = 0):
- a first time step of 0.1 ns, which also changes the grid that `linearize` writes and so the rows of each deck;
- supplies, references and excitation ramped from 0 over 0.2 us, inside the bench's 2 ns step marks.

The supply ramp is the candidate. Taking it into the decks moves every deck's start, so the wait of each deck (twice its slowest start) has to be measured again at every corner before the models configuration can take the drawn OTA.
