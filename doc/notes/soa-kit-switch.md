# The kit's SOA switch in a whole-circuit run

The sg13_hv cards carry VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX of 3.0 V and VDB_MAX and VSB_MAX of 1.6 V, and check them when the parameter SWSOA is 1 (the model library sets it to 0, and a `.param SWSOA = 1` in the deck overrides it). The check is a `$strobe` in the PSP model, printed as `OSDI(debug) n.PATH.nsg13_hv_nmos: PSP103VA: Vds=3.6 has exceeded Vds_max=3`.

The power window at ff_hot (22 us, the shortest whole-circuit deck) with the switch set wrote a 3.4 GB log, because the line is printed for every violating device at every Newton iteration, and the signoff process then held up to 9 GB of memory for more than 15 minutes while it read the log. The lines carry no time, and many come from iterates that the solver rejected: a three-inverter test printed Vds = 6.0 V for a PMOS between 0 V and 3.6 V rails.

The SOA deck therefore takes the switch from a parameter (kit_check) that is 0 by default, and the list is measured from the saved terminal voltages against the limits read from the cards. The kit's check was run once with the switch set to compare the two lists (document "Device rating", section 2).
