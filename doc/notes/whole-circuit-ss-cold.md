# Whole-circuit decks at ss_cold

Before the clock generator with a shared early node and the step marks of
the bench sensor, every whole-circuit deck stopped at ss_cold with
"timestep too small": the tracking deck at 2.26 us (dc = 0.25) and
19.26 us (dc = 0.75), the test-mode deck at 1.01 us and the startup deck at
23.26 us. Each stop lay a few nanoseconds after a clock edge, where a slow
ramp crossed a gate threshold inside a long step (see the notes on Newton
failures, on clock generator transitions and on CPU time).

A deck that runs once proves little, because these stops depend on the
step sequence. `make robust` therefore runs every whole-circuit deck at
ss_cold with the bench excitation started at 25 degrees (the decks' own
phase) and at 115 and 205 degrees, and the tracking deck at dc = 0.25, 0.5
and 0.75 for each phase. The runs below were made with the decks of commit
5532df5 (schematic), which have the step marks on the clock edges but not
yet those of the first 3 us. That run of `benches/robust.sh`
launched every run but did not write its table, because the script was
edited while it ran, and its configuration had no post scripts yet. The
table below was written afterwards from the same run logs by the table
section of the present script, with the post scripts of the test-mode and
function decks run on the saved samples. At the other phases the charge moves out of
I, so their word figures say nothing about the rows, and only whether a
run reached its end is recorded.

| deck | 25 deg | 115 deg | 205 deg | Newton iterations |
|---|---|---|---|---|
| tracking, dc = 0.25 | to the end | to the end | to the end | 421,760 to 423,213 |
| tracking, dc = 0.5 | to the end | to the end | to the end | 420,460 to 422,302 |
| tracking, dc = 0.75 | to the end | to the end | to the end | 424,206 to 427,059 |
| testmode | to the end | to the end | to the end | 229,825 to 230,238 |
| power | to the end | to the end | to the end | 63,867 to 64,141 |
| startup | to the end | to the end | to the end | 204,825 to 205,658 |
| function | to the end | to the end | to the end | 1,898,890 to 1,903,501 |

Every run reached its end. At 25 degrees the tracking deck gave raw-word errors of 0.45 %, 0 % and
0.45 % of full scale, the test-mode step 0.1740 (0.55 %) and startup
14.0 us, as the ss_cold runs of the CI did, and power 2.573 mW (power runs
at tt only in CI). The function deck at 25 degrees gave (u1 - u2)/u3 =
0.1944 + j 0.8238, which follows the tracking sensor's dC at the cap
corner of ss_cold (1.1 times 0.75), and a worst raw-word error of 10.7 %
against the words of the typical corner, which the function row, judged at
tt alone, does not use.

The first clean-clone CI run with these decks then stopped two of the four
mismatch samples of the tracking deck at tt, 0.13 us into the run, which
the marks of the first 3 us mend (see the note on CPU time). Those marks
came after the runs above, and the ss_cold runs of the CI cover them for
the tracking, test-mode and startup decks at the decks' own phase.
