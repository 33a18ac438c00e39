# Device voltages from the PSP internal nodes

The first SOA measurement took each device's voltages from the internal nodes that `save all` writes for every sg13_hv instance (`n.PATH.nsg13_hv_nmos#di`, `#gp`, `#si`, `#bp`), because those are the nodes that the model's own SOA check uses. The power window at ff_hot then gave no device beyond VDS_MAX or VDB_MAX at all, while the input inverter of the clock generator (drain on ckb, at 3.6 V half of each cycle) must exceed both.

The cards set the drain and source sheet resistances to zero, so the PSP model collapses DI and SI onto its terminals (and BP onto the bulk). ngspice still writes vectors under the internal names, but they sit within a few nanovolts of 0 V (1e-10 V to 1e-8 V on the inverter above). Only #gp, behind the gate resistance, follows its terminal.

The measurement now resolves each device's drain, gate, source and bulk nets through the subcircuit hierarchy of the run's deck and takes the voltages from those nets. The internal names are used only to find which devices the run holds, and a device whose terminal net was not saved stops the measurement.
