# Sample instant of the sense-node loss

The first kappa run read the summing node and the branch current 1 ns before phi2 falls. The current there was -6.5 uA to -8.3 uA in every window, against a branch current of about 0.55 uA that changes sign with the carrier, because the C_s2 switches of integrator 2 open at the early copy of phi2 and their charge flows through the summing node in the last nanoseconds of the phase.

The bench now reads both 1 ns before ph2e falls, where integrator 2 takes its sample, as the integrator bench does for its final value. xin leaves the summing node a few nanoseconds later, and the loss is taken at that instant. The currents then follow the carrier (+0.51, +0.55, -0.54, -0.58 uA at tt).

Since xin and integrator 1's summing switches moved to ph2e (note "Output common mode of OTA1 in v1"), ph2eb begins to open them about 1 ns ahead of the fall of ph2e, and a read 1 ns ahead fell inside that opening at the slow corners: the CI run of 3df5588 gave w kappa of 0.61 % at ss_hot and 1.25 % at ss_cold against 2.58 % and 1.84 % before, with tt and ff_hot unchanged. The bench now reads 3 ns ahead of the fall of ph2e, as the integrator bench and the model's settling deck do, and gives 1.96 %, 2.56 %, 1.82 % and 2.27 % at tt, ss_hot, ss_cold and ff_hot (signoff sim of the final tree).
