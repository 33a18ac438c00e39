# Start-up wait of the whole-circuit runs

Every whole-circuit deck (tracking, testmode, function and power) starts
from full supplies with `uic` and prints its own start figure, `start_us`.
The start is the first toggle of the comparator bit after the last cycle in
which either OTA's output common mode was more than 50 mV from vcm. The
common modes are judged at the ends of ph1 and ph2 (246 ns and 496 ns into
the cycle), as in the startup deck, and the bit is read 400 ns into the
cycle, so the figure has a resolution of one cycle. The judgement covers
every cycle of the run, so a common mode that leaves the band after the
start moves the figure late, and one that is out of the band in the last
cycle gives no figure.

Each deck writes `start.txt`, one row a cycle from cycle 0 (time, bit as a
fraction of vdd, and the common modes of OTA1 and OTA2 less vcm at the ends
of ph1 and ph2). The word decks write `samples.txt` from the first word
cycle on, so the post scripts take the first word at row 0 and need no
cycle count from the deck. `python3 -m meas.figures start` prints the start
figure alone for the power deck.

## Measured starts

The table gives the start of 20 us copies of each deck. The ss_cold corner
was left out, because every whole-circuit deck stops there today on a fault
of the clock generator.

| deck | condition | tt | ss_hot | ff_hot |
|---|---|---|---|---|
| tracking | dc = 0.25 | 3.4 us | 3.4 us | 3.4 us |
| tracking | dc = 0.75 | 5.9 us | 7.9 us | 5.9 us |
| testmode | position 2 | 6.4 us | 3.4 us | 3.4 us |
| function | position 3 | 4.9 us | 3.4 us | 4.9 us |
| power | position 1, dc = 0.5 | 3.4 us | stops at 0.26 us | 3.4 us |

In every run the common modes were within 50 mV from cycle 5 on, and within
24 mV after cycle 10. The spread of the start comes from the bit, which can
stay at one level for several cycles while the loop leaves the state that
`uic` gave it. Which level it takes depends on comparator decisions with v2
near zero, so the start moves by a few microseconds between runs of the
same circuit. The full power run at tt (18 us) gave 5.9 us where the 20 us
copy gave 3.4 us, and the two runs differ only in their stop time, which
sets ngspice's first step. The waits therefore take the larger figure where
a deck has two.

## Waits and run lengths

The wait of each deck is twice its slowest start, rounded up to whole
carrier periods (4 cycles). The function deck takes the wait of the tracking
deck, because its margin costs 2 % of a 657 us run. The run ends two cycles after the last word,
because the state correction reads v2 in the two cycles after the word.

| deck | wait | words | simulated |
|---|---|---|---|
| tracking | 32 cycles (16 us) | one of 256 cycles | 146.2 us |
| testmode | 28 cycles (14 us) | two of 64 cycles | 79.2 us |
| function | 32 cycles (16 us) | five of 256 cycles | 657.2 us |
| power | 24 cycles (12 us) | 20 cycles averaged | 22 us |

The CI run on a clean clone of 6fa164d checked the waits against the
start figures of the full decks at all four corners (schematic). The
tracking deck started within 2.9 us to 7.9 us (7.9 us at ss_hot and ff_hot
at dc = 0.75, and in two of the four mismatch samples at tt), within the
16 us wait, and the test-mode deck within 2.9 us to 6.4 us (tt), within its
14 us wait. The power deck, which runs at tt only, started at 3.4 us, and
its ss_cold runs of `make robust` at 2.9 us to 5.9 us over the three
excitation phases, within its 12 us wait.

## Full runs at tt

The table gives the figures of the full decks at tt (`signoff sim` with
longer allowances), made on the circuit of db35d3e, before the clock
generator, DAC and switch changes that followed.
The raw word read from the bits of `samples.txt` equals
the decimator word (I = 22, Q = 26), so the state-corrected i belongs to the
same word. The power deck ran with its first wait and again with the
present one.

| deck | wait | start_us | figures |
|---|---|---|---|
| tracking, dc = 0.75 | 32 cycles | 5.9 | i = 0.1719 (word 22), i_err_pct_fs = 0.45, i_corrected = 0.1749, i_corrected_err_pct_fs = 0.013 |
| testmode | 28 cycles | 6.4 | step = 0.1725, step_err_pct = 1.43 |
| power | 16 cycles | 5.9 | total_mw = 2.901 |
| power | 24 cycles | 3.4 | total_mw = 2.901 |
