# Block runs of the model

The model and agreement benches run nine short decks (benches/model) at each corner and fit the model's parameters from them (model/blocks.py). Five things went wrong on the way.

The comparator threshold moved with the time step. With a 0.2 ns step it was about 1 mV off, and it settles at 0.05 ns or less, so the deck runs at 0.05 ns. Its first version took 75,000 Newton iterations; a 28 ns strobe cycle and 12 trials of a binary search (4 uV resolution) bring it to about 29,600.

The tail fit of integrator 1 gave 5.6 ns at first, because the error crosses zero (an overshoot of +0.5 % near 100 ns) and a plain log fit breaks there. The fit now takes the stretch after the last change of sign, from half its peak, with the final value free. It gives 20.9 ns and 6.79e7 V/s at tt, against 21.0 ns and 6.69e7 V/s in cycle 5 of the integrator bench.

z_sum came out near -53 kohm imaginary at ss_hot and ff_hot. The 1 Gohm DC paths of the first deck let the junction leakage at 125 C drive OTA1 out of its linear range. The deck uses 10 Mohm, as the stability bench does, which turns z_sum by 0.7 degrees.

The clock-generator deck found no operating point at ss_cold and ngspice fell back to a transient one, because the comparator was strobed with equal inputs (integrator 2's outputs). Its inputs now sit 10 mV apart on sources of their own, and the runner treats a transient-op fallback or a nodeset on a missing node as an error.

The python3 that signoff calls outside the project's environment has no scipy, so the tail fit uses numpy alone.

z_sum is read at xin, so it holds the transfer switch. With the C_xin of position 1 at full scale it gives w kappa of 2.61 % at tt and 3.57 % at ss_hot, against 2.39 % and 3.17 % from the kappa bench, which reads the summing node on the other side of the switch; the summing node alone gives 2.39 % and 3.13 %. The model takes the value at xin, because the charge left on C_xin at the fall of phi2 is C_xin v(xin).

With the bias-cell fault planted (the ncas diode 20 um wide, OTA gain 50 dB to 53 dB), the block runs stopped instead of measuring the weak circuit, so the SNDR row could not fail. Three things stopped them. The settling fit took a 2e-4 overshoot of integrator 2 at tt for its tail and found it shorter than 5 ns. At ss_hot and ss_cold the slow, ringing integrators gave no exponential tail in the fitted band. At ff_hot and ss_cold the clock deck's operating point failed with the weak OTAs and ngspice fell back to a transient one. The fit now keeps its old band for a response that settles, and otherwise measures the residual at the sample instant (an exponential to the sample instant, the envelope of a ringing response, or the slope there) and gives the tau at which the model's settling equation leaves that residual; a response that still slews at the sample instant stays an error. The clock deck starts from initial conditions with uic and reads the falls in its second cycle. The clean figures moved by less than 0.05 % (tau and slew) and 4 ps (phase falls). With the fault the model bench gives 60.4, 57.8, 60.9 and 59.0 dB of SNDR at tt, ss_hot, ss_cold and ff_hot, below the 70 dB row.
