* ----------------------------------------------------------------------
* decimator.spice  I/Q decimator in ngspice through d_cosim
* ----------------------------------------------------------------------
* Needs the nets vddd, bsclk, bs, rst_n, nsel2, nsel1 and nsel0 of the bench.

* One threshold, because a band between in_low and in_high gives x on the
* clock and Verilog takes 0 to x and x to 1 as two rising edges.
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}
.model to_volts dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iq_decimator.vvp"] delay=0

Abridge_in [bsclk rst_n bs nsel2 nsel1 nsel0] [clk_d rst_d bit_d ns2_d ns1_d ns0_d] to_logic

Adec [clk_d rst_d bit_d ns2_d ns1_d ns0_d]
+    [i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d
+     q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d
+     valid_d exsync_d] decimator

Abridge_out [i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d
+            q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d
+            valid_d exsync_d]
+           [i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0
+            q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+            valid exsync] to_volts

* bench loads on the outputs
Cvalid  valid  0 20f
Cexsync exsync 0 20f
