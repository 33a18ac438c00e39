# Final value of the settling measurement

The first settling figure at tt was 242 ns, the whole of phi2, although the output was within 0.5 mV of its value 140 ns after the rise of phi2. The final value was read 2 ns before phi2 fell. The early phase ph2e falls about 2.6 ns before phi2 and opens the C_s2 switches on the integrator 2 side, which kicks v1 by more than the 1 mV band. The last crossing of the band was then that kick.

The final value is now read 1 ns before ph2e falls, which is also where integrator 2 takes its sample of v1, and the search for the last crossing ends there.
