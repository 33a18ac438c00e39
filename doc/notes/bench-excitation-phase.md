# Excitation phase of the bench sensor

The first conversion at tt (`make convert`, dc = 0.75) returned i = 0.0625
and q = 0.266 against the design i = 0.175, a tracking error of 16.1 %. The
magnitude of the word was within 4 % of the design value: the capacitive
charge landed 25 degrees away from I, because the bench excited the sensor
with a phase of 0. The pi/4 window from the fall of ph1 to the fall of ph2
alone turns the charge by 22.5 degrees.

Runs of 70 us at tt at +25 and -25 degrees gave state-corrected words over
64 cycles of i = 0.1738, q = 0.2175 and i = -0.054, q = 0.2727, so +25
degrees is the phase that puts the capacitive charge in I and the
conductance in +Q.

With theta_deg = 25 the power deck at tt first stopped in CI with
"timestep too small" at 37.75 us, a clock edge, so the phase went back to 0
until that failure was mended (see the note on Newton failures). The bench
sensor now leads by 25 degrees, and the tracking deck at tt and dc = 0.75
(`signoff sim`, 180 us, schematic) gave a raw word of 22, i = 0.1719 against
0.175, an error of 0.45 % of full scale.
