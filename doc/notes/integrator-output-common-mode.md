# Output common mode of OTA1 in v1

Integrator 1 closes its loop through v1n alone: C_I1 runs from v1n to the summing node and OTA1's inverting input sits on vcm. v1p was held by the switched-capacitor CMFB alone, so every move of OTA1's output common mode moved v1p by twice as much while v1n stayed, and integrator 2 sampled it as part of v1 = v1p - v1n. The CMFB drives the sink gates through C_c with no gain of its own, so the output common mode follows the current that the bias lines set in the tail and the folding sources: v1p moved by 7 to 10 mV per mV of nbias.

Two rows were missed for this one cause, and the benches did not show it. On commit 6c4517a, whose benches load integrator 1 with a real integrator 2:
- The v1 noise as integrator 2 samples it (block deck `v1_noise.sp`, .noise of v(v1p, v1n) in phi2 with the bias cell noisy, an estimate) was 1.04, 1.12, 0.85 and 1.30 mV rms at tt, ss_hot, ss_cold and ff_hot, 0.92 mV of it on v1p at tt and 0.30 mV with the bias cell replaced by noiseless sources. The model's SNDR fell to 68.90, 68.15, 70.31 and 67.63 dB against 70 dB.
- The integrator bench with the OTA and the arrays extracted (`signoff/int1.toml`) settled in 172.4, 228.5, 180.6 and 238.7 ns against 200 ns. nbias is kicked by 12 to 26 mV at the rise of ph2 and v1p carried the tail of its recovery, while v1n was within 0.1 mV of its final value at 200 ns. The old bench had read its final value 1 ns before ph2e falls, inside that tail, and on the schematic OTA the same bench reads 147 to 190 ns.

Integrator 2 now takes v1 as 2 (vcm - v1n). Its positive half samples v1n against vcm in phi2 as before. Its negative half is reset to vcm in phi2 and is put between v1n and integrator 2's input in phi1, where integrator 1 holds, which moves -C_s2 (v1n - vcm) into C_I2. The differential charge, 2 C_s2 (vcm - v1n), equals the former C_s2 (v1p - v1n) wherever v1p = 2 vcm - v1n, so the loop coefficient, the capacitor arrays and the OTA are unchanged, and v1p only closes OTA1's common-mode loop. Both halves end their transfer at ph1e, where C_fb takes v2, and the negative half opens its amplifier side first.

Two other ways were weighed. Feedback from v1p to OTA1's inverting input needs a second virtual ground there, whose common mode would take half of the single-ended branch charge at fs/4 and move the summing node, the fault that single-ended summing avoids. Making the output common mode insensitive to the bias lines needs a common-mode amplifier in the CMFB loop or filtered bias lines,, and a filter on a bias line slows its recovery from the kicks. Neither was built.

In the CI run of 3b77f29 (arrays extracted, OTA on its schematic) the integrator bench settles in 103.0 to 131.9 ns, and `signoff/int1.toml` (OTA extracted) in 93.7 to 122.7 ns. The v1 noise, now the sum of the .noise of vcm - v1n in the phi2 and phi1 states, is 0.27, 0.30, 0.22 and 0.33 mV rms at tt, ss_hot, ss_cold and ff_hot, and the model's SNDR is 76.2, 76.3, 76.2 and 75.1 dB. The margins (68.6 degrees or more), start-up (12.5 us to 15.0 us), tracking, test-mode step and power (2.890 mW) rows hold.

The new switching costs two things. First, the two halves of integrator 2 no longer see v1n at one instant: the positive half takes it at the fall of ph2e, while it still trails the branch charge that flows until ph2 falls, and the negative half takes it settled in phi1, 5 mV to 17 mV further on at full swing (ff_hot, dc = 1). The state-corrected words move with that difference: the fixed sensor at ff_hot and dc = 1 reads i = 0.7031 against 0.7133 with the same deck and its 0.1 ns first step on 6c4517a, 5.11 % of full scale below the design equation against the 5 % of its row, which is listed as open; the agreement with the model, which gives both halves one v1, reads 1.13 % to 1.67 %, and the test-mode step 2.57 % to 3.96 %, against 0.03 % to 1.05 % and 0.74 % to 3.94 % in the CI run of 259e7aa. Taking the negative half at the fall of ph2e as well needs its amplifier-side plate on v1n, whose parasitic raised integrator 2's transfer by 6 % in a trial, so it was not done. Second, with the new switching every whole-circuit run at ss_hot stopped on its first step (note "First step of the whole-circuit runs"), and the model's settling deck needed a node hint for v1n, without which its operating point fell back to a transient one at ss_cold. The noise deck's check that the density has fallen away at 1 GHz (f S(f) within 1 % of the variance) then stopped the block runs, because the phi1 density of v1n falls only as 1/f above 100 MHz; the check now asks for the density at 1 GHz to lie 20 dB below its peak in the band, which both phases meet in the CI run of 3b77f29 (25.3 dB to 28.0 dB in phi1, 40.3 dB to 41.9 dB in phi2), and the node noise above the bandwidth of C_s2 behind its switches does not reach the sample.

## The fixed sensor at ff_hot after the mend

The fixed_sensor row, which held at ff_hot before the mend (i = 0.71404, 3.55 % of full scale, `signoff sim` of 6c4517a), read 0.7031 (5.11 %) after it. A fit of the per-cycle rows of the fixed_sensor runs (samples.txt: bit, v2 and v1 at the end of phi1, in Q_FS) to v1[k+1] - v1[k] = a y[k-1] + b v2[k] + c v1[k] + x(k mod 4) and v2[k+1] - v2[k] = k2 v1[k+1] + l2 v2[k] + p(k mod 4), stepped again as a loop from the fitted terms, gives the circuit's state-corrected word to within 0.001 at ff_hot and dc = 1, and names the loss. Integrator 2 received a term at fs/4 of its own, p with an I part of -0.0045 Q_FS a cycle on 3b77f29, which costs the word 0.0017, and integrator 1 a growth of c = +0.37 % a cycle. Both came from the positive half reading v1n at the fall of ph2e: integrator 1's summing node was then still connected to xin and carried the sense-node voltage, integrator 2's v1n switch opened at the fall of ph2 while integrator 1's summing switches did, and the kick reached integrator 1's charge (9.4 mV plus 1.32 % of v1n - vcm between the ph2e fall and the end of phi1 at ff_hot; with ideal switches on the summing node the 1.27 % part stayed, with those switches on ph2e it fell to 0.08 %, integrator bench at ff_hot).

Attempts, each a `signoff sim` run of fixed_sensor at ff_hot on the working tree (schematic, arrays extracted):
1. Integrator 1's summing-node switches and the xin transfer on ph2e, the xin reset on ph1e, so the window stays ph1e fall to ph2e fall: i = 0.70034, 5.51 %. The fs/4 term of integrator 2 grew to -0.0088 (cost 0.0078), because the positive half now read v1n at the very instant the summing node was let go, with the sense-node voltage still on it.
2. With 1, integrator 2 on late phases from an RC delay of about 45 ns after ph2e (sample, then its transfer): i = 0.70890 and 0.70883, 4.28 % and 4.29 %; the fs/4 term vanished (-0.0002), k2 = 0.9992 and the loop coefficient 1.996. The delay's slow ramp stopped the runs at ff_hot at its first crossings (3.54 us and 6.04 us) until step marks from 38 ns to 60 ns were added, and the run then took 233,002 Newton iterations against 153,926, so it does not fit CI.
3. Without 1, the clock generator's non-overlap doubled (cap_cmim 13 um for 8 um) and the positive half sampling in the gap, about 11 ns after the fall of ph2: i = 0.70325, 5.09 %.
4. 1 and 3 together: i = 0.70623, 4.66 % (0.70658, 4.62 % with the final delay cell), and ss_cold dc = 0 3.76 % against 3.57 %. The fs/4 term is -0.0023 and k2 = 1.0016: in the gap OTA1 still rings from the kicks of the ph2e and ph2 edges, and phi1's events move v1n by -4.4 mV and -0.36 % of v1n - vcm before the negative half reads it.

Attempt 4 is the design now. Its delay cell (lateph) is an inverter, the clock generator's kit resistor on an 11 um cap_cmim, which ph2e empties when it rises, and four inverters; it costs 19 % more iterations in the fixed_sensor deck (187,392 at ss_cold) and 26 % in the tracking deck at tt (561,292 at dc = 0.25 with an earlier cut of the cell), of which an 8 us test run puts 14 % on the cell and the sample events in the gap and 1 % on the longer non-overlap. The step marks of the whole-circuit decks moved from 4 ns to 18 ns after each clock edge to 10 ns to 24 ns, where the clock generator's slower ramp and the new cell's ramp cross their thresholds, at no cost. A sample as late as attempt 2 reads v1n best, and stays the better design once a delay is found that the simulator runs without marks.

Two bench changes follow from 1. The integrator bench and the model's settling deck stepped the excitation at 262 ns, just after phi2 rose; phi2 now rises 267 ns to 273 ns after the clock, so the step is at 276 ns. They read the final value 1 ns before the fall of ph2e, where ph2eb already opens integrator 1's summing switches; the read is now 3 ns ahead (at 1 ns the bench at ss_hot failed its fit window, and the model's int1 tau read 40 ns).

The CI run of 3df5588 then stopped the startup deck at ss_cold at 4.29 us, on its supply ramp: at 1.27 V the clock generator's larger RC crossed its inverter's threshold about 40 ns after a clock edge, past the bench sensor's marks, and a 6.3 ns step across it failed. The startup deck now holds the step to 2 ns up to 8 us (2.38 V at 3.0 V) with marks of its own, and runs at all four corners (15.0, 12.5, 19.0 and 13.0 us; 228,104 to 237,587 iterations, signoff sim). Every other row of that run held: fixed_sensor 3.76 % (ss_cold, dc = 0) and 4.62 % (ff_hot, dc = 1), model agreement 0.57 % to 0.86 %, test-mode step 2.08 % to 3.63 %, SNDR 75.2 dB to 76.8 dB, ratiometric 0.126 % to 0.301 %, integrator settling 102.5 ns to 130.2 ns, margins 73.5 and 68.6 degrees at ff_hot, power 2.925 mW.
