# ----------------------------------------------------------------------------
# cap_test.tcl  test-mode capacitor with its dummy, drawn in Magic
# ----------------------------------------------------------------------------

set cell   cap_test
set unit_w 9.08
set gap    2.0

set plate [expr {$unit_w + 1.2}]
set half  [expr {$plate / 2.0}]
set pitch [expr {$plate + $gap}]
set width [expr {$pitch + $plate}]

source [file join [file dirname [info script]] common unit.tcl]

# C_test on the left, the dummy on the right
foreach {name x} [list u_test 0 u_dummy $pitch] {
    box values ${x}um 0um ${x}um 0um
    getcell ${cell}_unit
    identify $name
}

# ---------------------------------------------------------------- wiring
# The bottom plates are bridged on Metal5, and the dummy's top plate goes to
# the bottom net through TopVia1 right of the dummy.
rect m5 $half [expr {$half - 2}] [expr {$pitch + $half}] [expr {$half + 2}]
pin bot m5 [expr {$plate + $gap / 2}] $half

set x_tie [expr {$width + 2.0}]
rect m5   [expr {$pitch + $half}] [expr {$half - 2}] [expr {$x_tie + 2.5}] [expr {$half + 2}]
rect m6   [expr {$pitch + $half}] [expr {$half - 2}] [expr {$x_tie + 2.5}] [expr {$half + 2}]
rect via5 [expr {$x_tie + 0.5}]   [expr {$half - 1.5}] [expr {$x_tie + 2.0}] [expr {$half + 1.5}]

# top plate out to the left
rect m6 -4.0 [expr {$half - 1}] $half [expr {$half + 1}]
pin top m6 -3.0 $half

# ---------------------------------------------------------------- output
select top cell
puts "$cell size [box width] x [box height] um"
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
