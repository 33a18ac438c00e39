# ----------------------------------------------------------------------------
# caps_int2.tcl  integrator 2 capacitor array, drawn in Magic
# ----------------------------------------------------------------------------
# C_s2 (P and N) and C_I2 (A and B) of both sides share the centre of the
# 3 x 4 core, and every dummy (X) has both plates on vss. The top line of
# the plan is the top row.

set cell   caps_int2
set unit_w 13.44
set gap    2.0
set plan {
    {X X X X X X}
    {X P N A N X}
    {X B P P B X}
    {X N A N P X}
    {X X X X X X}
}
array set top_net {P s2p_top  N s2n_top  A i2p_top  B i2n_top}
array set bot_net {P s2p_bot  N s2n_bot  A i2p_bot  B i2n_bot}
set top_bus {s2p_top s2n_top i2p_top i2n_top}
set bot_bus {s2p_bot s2n_bot i2p_bot i2n_bot}

source [file join [file dirname [info script]] common array.tcl]
