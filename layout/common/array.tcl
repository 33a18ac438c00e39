# ----------------------------------------------------------------------------
# array.tcl  common-centroid MIM array with a dummy ring
# ----------------------------------------------------------------------------
# Sourced with cell, unit_w, gap, plan, top_net, bot_net, top_bus and bot_bus set.

# ---------------------------------------------------------------- geometry
set plate  [expr {$unit_w + 1.2}]
set half   [expr {$plate / 2.0}]
set pitch  [expr {$plate + $gap}]
set rows   [llength $plan]
set cols   [llength [lindex $plan 0]]
set width  [expr {$cols * $pitch - $gap}]
set height [expr {$rows * $pitch - $gap}]
set n_top  [llength $top_bus]
set n_bot  [llength $bot_bus]
set tm2_w  2.0
set tm2_dx 4.0
set m3_w   1.0
set m3_dx  3.0

proc bus_x {index count step column} {
    global pitch half
    return [expr {$column * $pitch + $half + ($index - ($count - 1) / 2.0) * $step}]
}


proc kind {r c} {
    global plan rows cols
    if {$r < 0 || $c < 0 || $r >= $rows || $c >= $cols} { return "" }
    return [lindex $plan [expr {$rows - 1 - $r}] $c]
}

source [file join [file dirname [info script]] unit.tcl]

# Each top plate is widened on TopMetal1 over the whole bottom plate, so that
# no bus or neighbour of another net reaches the bottom plate from above.

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $pitch}]
        set y [expr {$r * $pitch}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell ${cell}_unit
        identify u_${r}_$c
        rect m6 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
    }
}

# ---------------------------------------------------------------- dummies
# Neighbouring dummies are bridged on both plates, so the dummies form one
# vss mesh.
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        if {[kind $r $c] ne "X"} continue
        set xc [expr {$c * $pitch + $half}]
        set yc [expr {$r * $pitch + $half}]
        if {[kind $r [expr {$c + 1}]] eq "X"} {
            foreach layer {m5 m6} {
                rect $layer $xc [expr {$yc - 2}] [expr {$xc + $pitch}] [expr {$yc + 2}]
            }
        }
        if {[kind [expr {$r + 1}] $c] eq "X"} {
            foreach layer {m5 m6} {
                rect $layer [expr {$xc - 2}] $yc [expr {$xc + 2}] [expr {$yc + $pitch}]
            }
        }
    }
}

# vss tie left of the lower-left dummy
rect m5   -6   [expr {$half - 2}]   $half [expr {$half + 2}]
rect m6   -6   [expr {$half - 2}]   $half [expr {$half + 2}]
rect via5 -5.5 [expr {$half - 1.5}] -3.5  [expr {$half + 1.5}]
pin vss m6 -1 $half

# ---------------------------------------------------------------- shields
# The bottom-plate buses run on Metal3 under vss shields (Metal4 under each
# gap between rows, Metal5 in it), so that they never see the top-plate
# buses. Their charge does not scale with a net's units and would move the
# ratios.
for {set r 0} {$r < $rows - 1} {incr r} {
    set y0 [expr {$r * $pitch + $plate}]
    rect m4 $half [expr {$y0 - 0.5}] [expr {$width - $half}] [expr {$y0 + $gap + 0.5}]
    rect m5 $half [expr {$y0 + 0.6}] [expr {$width - $half}] [expr {$y0 + $gap - 0.6}]
    rect via4 [expr {$half + 2}] [expr {$y0 + 0.6}] [expr {$width - $half - 2}] [expr {$y0 + $gap - 0.6}]
}

# ---------------------------------------------------------------- buses
# TopMetal2 over the top plates and Metal3 under the bottom plates, the same
# in every column that holds a working unit.
set strap_w 2.4
set top_y0  [expr {$height + 3.0}]
set bot_y0  -3.0

for {set c 0} {$c < $cols} {incr c} {
    set used 0
    for {set r 0} {$r < $rows} {incr r} {
        if {[kind $r $c] ni {X ""}} { set used 1 }
    }
    if {!$used} continue
    for {set i 0} {$i < $n_top} {incr i} {
        set x  [bus_x $i $n_top $tm2_dx $c]
        set ys [expr {$top_y0 + $i * 5.0}]
        rect m7   [expr {$x - $tm2_w / 2}] $pitch [expr {$x + $tm2_w / 2}] [expr {$ys + $strap_w}]
        rect via6 [expr {$x - $tm2_w / 2}] $ys    [expr {$x + $tm2_w / 2}] [expr {$ys + $strap_w}]
    }
    for {set i 0} {$i < $n_bot} {incr i} {
        set x  [bus_x $i $n_bot $m3_dx $c]
        set ys [expr {$bot_y0 - $i * 3.0 - 1.5}]
        rect m3   [expr {$x - $m3_w / 2}] $ys [expr {$x + $m3_w / 2}] [expr {$height - $pitch}]
        rect via2 [expr {$x - $m3_w / 2}] $ys [expr {$x + $m3_w / 2}] [expr {$ys + 1.5}]
    }
}

# one via on each plate of every working unit
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set k [kind $r $c]
        if {$k eq "X"} continue
        set yc [expr {$r * $pitch + $half}]
        set x [bus_x [lsearch $top_bus $top_net($k)] $n_top $tm2_dx $c]
        rect via6 [expr {$x - $tm2_w / 2}] [expr {$yc - 1}] [expr {$x + $tm2_w / 2}] [expr {$yc + 1}]
        set x [bus_x [lsearch $bot_bus $bot_net($k)] $n_bot $m3_dx $c]
        rect m4   [expr {$x - $m3_w / 2}] [expr {$yc - 1.6}] [expr {$x + $m3_w / 2}] [expr {$yc + 1.6}]
        rect via3 [expr {$x - $m3_w / 2}] [expr {$yc - 1.6}] [expr {$x + $m3_w / 2}] [expr {$yc - 0.4}]
        rect via4 [expr {$x - $m3_w / 2}] [expr {$yc + 0.4}] [expr {$x + $m3_w / 2}] [expr {$yc + 1.6}]
    }
}

# ---------------------------------------------------------------- straps
# TopMetal1 straps above the array join the top plates, Metal2 straps below
# join the bottom plates, and each is labelled at its left end.
for {set i 0} {$i < $n_top} {incr i} {
    set ys [expr {$top_y0 + $i * 5.0}]
    rect m6 0 $ys $width [expr {$ys + $strap_w}]
    pin [lindex $top_bus $i] m6 1 [expr {$ys + $strap_w / 2}]
}
for {set i 0} {$i < $n_bot} {incr i} {
    set ys [expr {$bot_y0 - $i * 3.0 - 1.5}]
    rect m2 0 $ys $width [expr {$ys + 1.5}]
    pin [lindex $bot_bus $i] m2 1 [expr {$ys + 0.75}]
}

# ---------------------------------------------------------------- output
select top cell
puts "$cell size [box width] x [box height] um"
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
