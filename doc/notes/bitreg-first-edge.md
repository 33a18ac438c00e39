# Clock-to-q of the bit register at ss_cold

The bit register testbench gave a clock-to-q of 500.6 ns at ss_cold and 0.6 ns to 0.7 ns at the other crossing corners, while its hold check found no error anywhere. The figure took the first crossing of q after 495 ns as the answer to the rise of ph1 at 504 ns. The register's state in cycle 0 comes from the operating point, where both phases are low and both latches hold. At ss_cold that state was already a 1, so q did not move at 504 ns and the first crossing was the fall one cycle later.

The figure now uses the rise of ph1 at 1004 ns, where q falls from the 1 of cycle 1 to the 0 of cycle 2 at every corner, because both bits are set by the input sequence. The hold check starts at 752 ns and was not affected.
