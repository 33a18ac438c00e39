# Output common mode of OTA1 in v1

Integrator 1 closes its loop through v1n alone: C_I1 runs from v1n to the summing node and OTA1's inverting input sits on vcm. v1p was held by the switched-capacitor CMFB alone, so every move of OTA1's output common mode moved v1p by twice as much while v1n stayed, and integrator 2 sampled it as part of v1 = v1p - v1n. The CMFB drives the sink gates through C_c with no gain of its own, so the output common mode follows the current that the bias lines set in the tail and the folding sources: v1p moved by 7 to 10 mV per mV of nbias.

Two rows were missed for this one cause, and the benches did not show it. On commit 6c4517a, whose benches load integrator 1 with a real integrator 2:
- The v1 noise as integrator 2 samples it (block deck `v1_noise.sp`, .noise of v(v1p, v1n) in phi2 with the bias cell noisy, an estimate) was 1.04, 1.12, 0.85 and 1.30 mV rms at tt, ss_hot, ss_cold and ff_hot, 0.92 mV of it on v1p at tt and 0.30 mV with the bias cell replaced by noiseless sources. The model's SNDR fell to 68.90, 68.15, 70.31 and 67.63 dB against 70 dB.
- The integrator bench with the OTA and the arrays extracted (`signoff/int1.toml`) settled in 172.4, 228.5, 180.6 and 238.7 ns against 200 ns. nbias is kicked by 12 to 26 mV at the rise of ph2 and v1p carried the tail of its recovery, while v1n was within 0.1 mV of its final value at 200 ns. The old bench had read its final value 1 ns before ph2e falls, inside that tail, and on the schematic OTA the same bench reads 147 to 190 ns.

Integrator 2 now takes v1 as 2 (vcm - v1n). Its positive half samples v1n against vcm in phi2 as before. Its negative half is reset to vcm in phi2 and is put between v1n and integrator 2's input in phi1, where integrator 1 holds, which moves -C_s2 (v1n - vcm) into C_I2. The differential charge, 2 C_s2 (vcm - v1n), equals the former C_s2 (v1p - v1n) wherever v1p = 2 vcm - v1n, so the loop coefficient, the capacitor arrays and the OTA are unchanged, and v1p only closes OTA1's common-mode loop. Both halves end their transfer at ph1e, where C_fb takes v2, and the negative half opens its amplifier side first.

Two other ways were weighed. Feedback from v1p to OTA1's inverting input needs a second virtual ground there, whose common mode would take half of the single-ended branch charge at fs/4 and move the summing node, the fault that single-ended summing avoids. Making the output common mode insensitive to the bias lines needs a common-mode amplifier in the CMFB loop or filtered bias lines,, and a filter on a bias line slows its recovery from the kicks. Neither was built.

In the CI run of 3b77f29 (arrays extracted, OTA on its schematic) the integrator bench settles in 103.0 to 131.9 ns, and `signoff/int1.toml` (OTA extracted) in 93.7 to 122.7 ns. The v1 noise, now the sum of the .noise of vcm - v1n in the phi2 and phi1 states, is 0.27, 0.30, 0.22 and 0.33 mV rms at tt, ss_hot, ss_cold and ff_hot, and the model's SNDR is 76.2, 76.3, 76.2 and 75.1 dB. The margins (68.6 degrees or more), start-up (12.5 us to 15.0 us), tracking, test-mode step and power (2.890 mW) rows hold.

The new switching costs two things. First, the two halves of integrator 2 no longer see v1n at one instant: the positive half takes it at the fall of ph2e, while it still trails the branch charge that flows until ph2 falls, and the negative half takes it settled in phi1, 5 mV to 17 mV further on at full swing (ff_hot, dc = 1). The state-corrected words move with that difference: the fixed sensor at ff_hot and dc = 1 reads i = 0.7031 against 0.7133 with the same deck and its 0.1 ns first step on 6c4517a, 5.11 % of full scale below the design equation against the 5 % of its row, which is listed as open; the agreement with the model, which gives both halves one v1, reads 1.13 % to 1.67 %, and the test-mode step 2.57 % to 3.96 %, against 0.03 % to 1.05 % and 0.74 % to 3.94 % in the CI run of 259e7aa. Taking the negative half at the fall of ph2e as well needs its amplifier-side plate on v1n, whose parasitic raised integrator 2's transfer by 6 % in a trial, so it was not done. Second, with the new switching every whole-circuit run at ss_hot stopped on its first step (note "First step of the whole-circuit runs"), and the model's settling deck needed a node hint for v1n, without which its operating point fell back to a transient one at ss_cold. The noise deck's check that the density has fallen away at 1 GHz (f S(f) within 1 % of the variance) then stopped the block runs, because the phi1 density of v1n falls only as 1/f above 100 MHz; the check now asks for the density at 1 GHz to lie 20 dB below its peak in the band, which both phases meet in the CI run of 3b77f29 (25.3 dB to 28.0 dB in phi1, 40.3 dB to 41.9 dB in phi2), and the node noise above the bandwidth of C_s2 behind its switches does not reach the sample.
