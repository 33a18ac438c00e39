# Behavioural SNDR against the plan

`meas.loop.behavioural_sndr` runs the ideal equations in the order of the phase plan for 2^16 samples with a coherent tone on the bin nearest fs/4 + 311 Hz (bin 16394, 305.2 Hz above fs/4), a periodic Hann window and the band fs/4 +/- 1 kHz. The tone is taken as its bin +/- 3.

The table compares that run with the figures quoted in the architecture.

| input | plan | this run | peak v1, v2 (this run) |
|---|---|---|---|
| -6 dBFS | 74.7 dB | 72.9 dB | 2.69, 1.50 |
| -3 dBFS | 80.8 dB | 80.6 dB | 2.94, 1.71 |

The peak states agree with the plan (3.0 and 1.7), but the -6 dBFS figure is 1.8 dB lower. The result depends on the tone bin, because the 1-bit loop has idle tones near the notch. Bins 274.7, 305.2 and 335.7 Hz above fs/4 give 71.0, 72.9 and 72.4 dB at -6 dBFS and 79.3, 80.6 and 78.8 dB at -3 dBFS. A tone exactly 311 Hz above fs/4 is not coherent in 2^16 samples and reads 47.6 dB from window leakage, so the plan's figure cannot come from that either. The -3 dBFS figure, the one the sndr row uses, holds 10 dB above its 70 dB limit on the ideal loop.

A symmetric Hann window (numpy.hanning) leaks a coherent tone into the band at about -105 dB for 2^14 samples and -116 dB for 2^16. That moved the 80 dB known-answer test by 0.01 dB, so the periodic window is used.
