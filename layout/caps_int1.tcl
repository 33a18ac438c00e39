# ----------------------------------------------------------------------------
# caps_int1.tcl  integrator 1 capacitor array, drawn in Magic
# ----------------------------------------------------------------------------
# C_I1 (I), C_fb (F) and C_dac (D) share the centre of the 3 x 7 core, and
# every dummy (X) has both plates on vss. The top line of the plan is the
# top row.

set cell   caps_int1
set unit_w 13.44
set gap    2.0
set plan {
    {X X X X X X X X X}
    {X X I D I F I X X}
    {X I F I F I F I X}
    {X X I F I D I X X}
    {X X X X X X X X X}
}
array set top_net {I ci_top  F fb_top  D dac_top}
array set bot_net {I ci_bot  F fb_bot  D dac_bot}
set top_bus {ci_top fb_top dac_top}
set bot_bus {ci_bot fb_bot dac_bot}

source [file join [file dirname [info script]] common array.tcl]
