# Startup common mode judged between transfers

The startup deck at tt ran its full 60 us after the sharper clock edges, but
found no figure: the last fall of the common-mode error below 50 mV came at
59.76 us, so no bitstream edge followed it. The deck judged the common
modes at every time point. Between the ends of the phases they jump with
each charge transfer of the single-ended first integrator, so the error
crossed 50 mV every cycle and the last crossing was always near the end of
the run.

The deck now samples both common modes at the ends of ph1 and ph2 (246 ns
and 496 ns into each cycle), where the switched-capacitor feedback has
settled them, and takes the first cycle after the last sample above 50 mV.
In the CI run (schematic) the last sample above 50 mV was in cycle 24 at
tt and at ss_hot, and the bitstream toggled at 12.5 us and 18.0 us, against
the 50 us limit. A run that stops early now prints no figure, because its
samples would fall outside the data.
