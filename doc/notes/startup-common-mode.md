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
At tt (schematic, `signoff sim` of the startup bench with a 60-minute
allowance) the last sample above 50 mV was in cycle 24 and the bitstream
toggled at 16.0 us, against the 50 us limit.
