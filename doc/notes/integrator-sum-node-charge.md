# Steady charge on the summing node

With every input held still (no excitation step, v2p = v2n, the DAC bit
alternating), the integrator deck at tt (schematic) drifts v1 by about
-24 mV a cycle, about 0.06 Q_FS. The earlier runs showed it as an
asymmetry of the settled levels (-1.02 V and +0.79 V around zero).

The input-stage deck at tt, position 0, with the summing node held by an
ideal source through 10 ohm, splits the charge of one cycle:

| window | charge into the summing node |
|---|---|
| start of ph2 (the reset switch's charge on xin returns) | -20 fC |
| rest of ph2 | 0 fC |
| fall of ph2 (the transfer switch opens) | +63 fC |

xin drops by 3.4 mV when the reset switch opens at the fall of ph1, and that
charge reaches the summing node when ph2 closes the transfer switch. The
larger part is the channel charge of the transfer switch (30 um NMOS, 80 um
PMOS) when it opens: the half-size dummies cancel it only as far as the
charge splits evenly between xin and the summing node, and it does not.

Both parts hardly depend on the signal, because xin is reset to vcm and the
summing node is a virtual ground, so they add a fixed charge each cycle:
a DC input. The I and Q demodulation at fs/4 weights each group of four
cycles by +1, 0, -1, 0 (and 0, +1, 0, -1), which sums a DC term to zero in
every word, so the words do not see it. In the loop it shifts the mean of
v1, and the v1 peak that the function run prints includes that shift.
No change is made. Sizing the PMOS and NMOS for equal channel charge would
reduce it if v1 swing ever runs short at a corner.
