# Cascode bias lines after a large step

With the OTA at 220 uA of tail current, integrator 1 settled in 187 ns at ff_hot against 142 ns at tt. The output was back within 1 mV of its final value after about 150 ns but then crept by another millivolt for 40 ns. During the step the output common mode swings by about 200 mV, and the gate-drain capacitance of the cascodes couples it into the bias lines. ncas moved by 32 mV and pcas by 53 mV. ncas came from a 1u/4u diode at 5 uA and recovered with a time constant near 30 ns, which the output followed.

The bias cell now runs its pcas and ncas diodes at 20 uA instead of 5 uA, with the diode widths scaled by four for the same current density. ff_hot settles in 153 ns. The cell draws about 30 uA more.
