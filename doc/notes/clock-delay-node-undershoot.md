# Clock generator delay nodes below ground

The SOA run of the power window at ff_hot (3.6 V, 125 C) shows the delay nodes d1b and d2b of the clock generator dipping to -0.93 V about 3.3 ns after each clock edge, below -0.3 V for about 0.7 ns. The drain junction of the delay inverter's NMOS is then forward-biased, the delay inverter's PMOS sees 4.53 V from drain to source and bulk, and the NOR-core PMOS on the node see 4.53 V from gate to bulk.

The delay nodes are driven on purpose by a weak inverter (1 um / 2 um, L = 1 um) into about 0.1 pF of NOR inputs, so that they ramp (note "Clock generator transitions"). The dip comes while the NOR cores switch, so the likely path is the gate-drain capacitance of their input devices, which the weak inverter cannot outdrive. The path has not been isolated yet.

Not fixed yet. The candidates are a small kit capacitor on each delay node and the delay-node PMOS moved to the supply side of each NOR stack. Either changes the ramp that the Newton behaviour of the whole-circuit runs relies on, so the kick, the non-overlap and the ss_cold whole-circuit runs must be measured with it (document "Device rating", section 4).
