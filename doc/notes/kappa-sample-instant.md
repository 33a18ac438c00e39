# Sample instant of the sense-node loss

The first kappa run read the summing node and the branch current 1 ns before phi2 falls. The current there was -6.5 uA to -8.3 uA in every window, against a branch current of about 0.55 uA that changes sign with the carrier, because the C_s2 switches of integrator 2 open at the early copy of phi2 and their charge flows through the summing node in the last nanoseconds of the phase.

The bench now reads both 1 ns before ph2e falls, where integrator 2 takes its sample, as the integrator bench does for its final value. xin leaves the summing node a few nanoseconds later, and the loss is taken at that instant. The currents then follow the carrier (+0.51, +0.55, -0.54, -0.58 uA at tt).
