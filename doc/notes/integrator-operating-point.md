# Operating point of the integrator bench

The first run of the integrator bench stopped before the transient with "Transient op failed, timestep too small" and every node voltage at nan. Integrator 1 has two nodes without a DC path in a held phase. The summing node sees only capacitors and gates, and so does the CMFB output cm1 between its refreshes. The latches of the clock generator added a second problem: with the integrator in place the solver did not find their state at t = 0 even when both nodes had a path.

The bench now gives the summing node and cm1 a 10 Mohm path through voltage-controlled switches that open at 1 ns. The summing node is fed back from v1n, and cm1 is pulled to the charge balance of the CMFB capacitors, as in the loop bench. A .nodeset puts the clock phases in the phi2 state at t = 0. Fixed 1 Gohm paths did not converge. Fixed 10 Mohm paths do, but by estimate they would leak about 4 mV of v1 in every phi2, more than the 0.1 % settling band.
