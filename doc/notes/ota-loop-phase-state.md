# Switch state of the loop bench

The loop bench reported 73.7 degrees for integrator 1 in phi1, but its network was not the one of int1.spice. The bottom plate of C_dac was tied to the summing node in both phases, the plates of C_fb went to the integrator 2 outputs the wrong way round, and xin was reset to vcms. In phi1 the summing node therefore carried about 0.5 pF that the real integrator does not have there, which lowers the feedback factor of the phase with the highest crossover. The checks of the measured values were also written with `>`, which the control section reads as a redirection, so they did not test what they appeared to.

The bench now copies the switch network of int1.spice and int2.spice node for node, takes the input stage from spice/inmux.spice in position 1 at mid-scale, and writes its comparisons as `gt` and `lt`. In phi1 the summing node of integrator 1 holds only C_I1, the open switches and the OTA gate.
