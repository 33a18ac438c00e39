# adc_bridge thresholds in front of d_cosim

An XSPICE adc_bridge gives an unknown output while its input lies between `in_low` and `in_high`. On the clock that unknown reaches Icarus as two rising edges, 0 to x and then x to 1, and `always_ff @(posedge clk)` runs on both.

The smoke deck was run with `in_low=0.4 in_high=0.8` and a clock with 100 ns edges. Every word came out after 128 cycles instead of 256, and the words read 0. With 2 ns edges the same thresholds happened to count correctly, because no analog time point fell inside the band.

Every adc_bridge that feeds the decimator must therefore use one threshold, `in_low = in_high = vddd/2`. With that setting and 100 ns clock edges the words are exact (I = -96, Q = +32 for the deck's pattern).
