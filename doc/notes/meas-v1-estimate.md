# Alignment of the v1 estimate

A sample file without a v1 column gives v1 from v2, since v1[n] = v2[n] - v2[n-1]. `Samples.v1_estimate` returned `numpy.diff(v2)`, which is one entry shorter and holds v1[n + 1] at index n. The function figure takes the peak of v1 over the cycles of its words by index, so from such a file it read the window one cycle late and missed the first cycle of the first word.

The estimate now has one entry per cycle, with NaN at cycle 0 where no earlier v2 exists, and the peak is taken with `numpy.nanmax`. The whole-circuit decks write v1 as its own column, so their figures did not change.
