# Comparator decisions printed as voltages

The comparator testbench printed each decision as `let b0 = q0 > half`. In an ngspice control line `>` redirects the output, so the line became `let b0 = q0` with its output sent to a file named `half` in the run folder. Every decision figure (`q_p1mv_after_start_cycle0` and the nine after it) was therefore the output voltage late in the evaluation, about vdd for a 1 and near zero for a 0, and not the 0 or 1 that its name promises. The crossing runs showed it first (3 at ff, 3.0 V, where the crossing table expects 1).

The decisions now use the comparison operator `gt` (`let b0 = q0 gt half`), which gives 1 or 0. The `if (q1a > half)` conditions of the bit register testbench are not affected, because ngspice does not redirect inside an `if` condition (checked with a three-line deck: a true and a false condition gave 0 and 1 errors). The decision times were measured with `meas` and were never affected.
