# ----------------------------------------------------------------------------
# ota.tcl  layout of the folded-cascode OTA (xschem/ota.sch) in Magic
# ----------------------------------------------------------------------------
# Run by `make layout`:  magic -dnull -noconsole -rcfile <kit>/ihp-sg13g2.magicrc
# layout/ota.tcl.  Writes build/layout/ota.gds.
#
# Every device comes from the kit's generators (sg13g2::sg13_hv_nmos,
# sg13_hv_pmos, cap_cmim).  A transistor is split into units of one or two
# fingers with the schematic's finger width; the units of a matched pair
# stand in one row in an interdigitated order with dummies (gate, source and
# drain on the rail) at both ends.  Each row has a substrate or well tap
# strip at its foot, its source/drain tracks (Metal3) below the units and its
# gate tracks (Metal3) above them; Metal2 stubs join the units' own Metal2
# stripes and gate pads to their tracks.  Every net has one Metal4 trunk in
# a column right of the rows, from its lowest to its highest track; the
# tracks run to it, and the MIM capacitors, in a column right of the trunks,
# reach it with Metal5 (bottom plate) and TopMetal1 (top plate) tabs.  The
# ports are labelled on their trunks.  No device size differs from
# xschem/ota.sch: every finger count divides into the units.
# ----------------------------------------------------------------------------

set out build/layout
file mkdir $out
drc off
snap internal
units microns
cellname create ota
load ota -silent
tech unlock *

proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# ---------------------------------------------------------------------------
# Nets and their trunks
# ---------------------------------------------------------------------------
set ports {inp inn outp outn vcm cmo cmi nbias pbias ncas pcas ph1 ph1b ph2 ph2b vdd vss}
set inner {tail tailc foldn foldp botn botp sp_t sp_b sn_t sn_b}
set nets [concat $ports $inner]
# The nets that carry the tail and folding currents get wide tracks and
# trunks and via arrays at their junctions (0.8 and 1.0 um, taken at about
# 1 mA/um in Metal3/4 for the 0.55 mA of OTA1 at 125 C); the others, the
# cascode branches included, are 0.3 um.
set heavy {vdd vss tail tailc foldn foldp}
proc trw {n} { global heavy; if {[lsearch $heavy $n] >= 0} { return 0.8 } { return 0.3 } }
proc tkw {n} { global heavy; if {[lsearch $heavy $n] >= 0} { return 1.0 } { return 0.3 } }
set tracks {}                 ;# {net y x1} of every Metal3 track, run to the trunk later

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
# unit: dev w l nf gate {stripe nets, left to right (nf + 1)}
proc unitcell {dev w l nf} {
    global cellcache
    set key "$dev $w $l $nf"
    if {![info exists cellcache($key)]} {
        set cellcache($key) [magic::gencell_makecell sg13g2::$dev \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 doports 0]
        load ota
    }
    return $cellcache($key)
}

# draw one row from y0 upwards starting at x0; returns the row's top
proc row {name x0 y0 units tapnet} {
    global tracks rowxmax
    # nets of the source/drain and gate tracks
    set sdnets {}
    set gnets {}
    set wmax 0
    foreach u $units {
        lassign $u dev w l nf gate sd
        if {[lsearch $gnets $gate] < 0} { lappend gnets $gate }
        foreach n $sd { if {[lsearch $sdnets $n] < 0} { lappend sdnets $n } }
        if {$w > $wmax} { set wmax $w }
    }
    # tap strip
    set ytap [expr {$y0 + 0.4}]
    # source/drain tracks
    set ysd {}
    set yedge [expr {$ytap + [trw $tapnet] / 2.0 + 0.3}]
    foreach n $sdnets {
        set hw [expr {[trw $n] / 2.0}]
        dict set ysd $n [expr {$yedge + $hw}]
        set yedge [expr {$yedge + 2 * $hw + 0.3}]
    }
    set yc [expr {$yedge + 0.3 + $wmax / 2.0 + 0.095}]
    set ygt {}
    set yedge [expr {$yc + $wmax / 2.0 + 0.27 + 0.45}]
    foreach n $gnets {
        set hw [expr {[trw $n] / 2.0}]
        dict set ygt $n [expr {$yedge + $hw}]
        set yedge [expr {$yedge + 2 * $hw + 0.3}]
    }
    set ytop [expr {$yedge + 0.2}]

    # units
    set x $x0
    set i 0
    foreach u $units {
        lassign $u dev w l nf gate sd
        set sp [expr {$l + 0.38}]
        set hw [expr {($nf * $sp + 0.3) / 2.0 + 0.2}]
        set xc [g [expr {$x + $hw}]]
        set ycu [g [expr {$yc}]]
        set c [unitcell $dev $w $l $nf]
        box values $xc $ycu $xc $ycu
        getcell $c child 0 0
        identify ${name}_$i
        # source/drain stripes down to their tracks
        for {set s 0} {$s <= $nf} {incr s} {
            set xs [expr {$xc + ($s - $nf / 2.0) * $sp}]
            set n [lindex $sd $s]
            set yt [dict get $ysd $n]
            rect metal2 [expr {$xs - 0.1}] [expr {$yt - 0.2}] [expr {$xs + 0.1}] \
                [expr {$ycu - $w / 2.0 - 0.0}]
            rect via2 [expr {$xs - 0.1}] [expr {$yt - 0.1}] [expr {$xs + 0.1}] [expr {$yt + 0.1}]
        }
        # gate pads up to their track
        set ph [expr {$l / 2.0 - 0.11}]
        if {$ph < 0.1} { set ph 0.1 }
        set yt [dict get $ygt $gate]
        for {set f 0} {$f < $nf} {incr f} {
            set xg [expr {$xc + ($f + 0.5 - $nf / 2.0) * $sp}]
            rect metal2 [expr {$xg - $ph}] [expr {$ycu + $w / 2.0}] [expr {$xg + $ph}] [expr {$yt + 0.15}]
            rect via2 [expr {$xg - 0.1}] [expr {$yt - 0.1}] [expr {$xg + 0.1}] [expr {$yt + 0.1}]
        }
        set x [expr {$x + 2 * $hw}]
        incr i
    }
    set xend $x
    if {$xend > $rowxmax} { set rowxmax $xend }

    # tracks over the row
    dict for {n y} $ysd { lappend tracks [list $n $y $x0] }
    dict for {n y} $ygt { lappend tracks [list $n $y $x0] }

    # tap strip: Metal1 over the contacts, joined to a Metal3 track right of the units
    box values [g $x0] [g [expr {$ytap - 0.15}]] [g [expr {$xend - 0.3}]] [g [expr {$ytap + 0.15}]]
    if {$tapnet eq "vss"} {
        sg13g2::hvsubconn_draw
    } else {
        paint hvnsc
        box grow c 0.07
        paint hvnsd
        box grow c -0.07
        box grow e 0.05
        box grow w 0.05
        paint metal1
    }
    set xv [expr {$xend + 0.3}]
    rect metal1 [expr {$xend - 0.4}] [expr {$ytap - 0.15}] [expr {$xv + 0.3}] [expr {$ytap + 0.15}]
    rect metal2 [expr {$xv - 0.1}] [expr {$ytap - 0.4}] [expr {$xv + 0.1}] [expr {$ytap + 0.4}]
    rect via1 [expr {$xv - 0.1}] [expr {$ytap - 0.1}] [expr {$xv + 0.1}] [expr {$ytap + 0.1}]
    rect via2 [expr {$xv - 0.1}] [expr {$ytap - 0.1}] [expr {$xv + 0.1}] [expr {$ytap + 0.1}]
    lappend tracks [list $tapnet $ytap [expr {$xv - 0.15}]]

    return [list $ytop $xend $ytap]
}

# unit lists -------------------------------------------------------------
proc rep {n u} { set r {}; for {set i 0} {$i < $n} {incr i} { lappend r $u }; return $r }

set N  sg13_hv_nmos
set P  sg13_hv_pmos

# tail current source XMT and its cascode XMTC: 11 units of 2 fingers each
# (w = 110u, ng = 22, 5 um a finger)
set mt  [rep 11 [list $N 5 2 2 nbias {vss tailc vss}]]
set mtc [rep 11 [list $N 5 2 2 ncas {tailc tail tailc}]]

# input pair XM1/XM2: 10 units of 2 fingers each (200u, ng = 20),
# A B B A five times, a dummy at each end
set A  [list $N 10 0.6 2 inp {tail foldn tail}]
set B  [list $N 10 0.6 2 inn {tail foldp tail}]
set D  [list $N 10 0.6 2 vss {vss vss vss}]
set pair [list $D]
for {set i 0} {$i < 5} {incr i} { lappend pair $A $B $B $A }
lappend pair $D

# bottom mirror XMNB1/2 and cascodes XMNC1/2: 7 fingers of 5 um each,
# one finger a unit, A B alternating, dummies at the ends
proc abrow {a b d n} {
    set r [list $d]
    for {set i 0} {$i < $n} {incr i} { lappend r $a $b }
    lappend r $d
    return $r
}
set mnb [abrow [list $N 5 2 1 cmi {botn vss}] [list $N 5 2 1 cmi {botp vss}] \
               [list $N 5 2 1 vss {vss vss}] 7]
set mnc [abrow [list $N 5 2 1 ncas {botn outn}] [list $N 5 2 1 ncas {botp outp}] \
               [list $N 5 2 1 vss {vss vss}] 7]

# CMFB switches (NMOS)
set swn [list \
    [list $N 1 0.6 1 ph1  {sp_b outp}] \
    [list $N 1 0.6 1 ph2  {sp_b vcm}] \
    [list $N 2 0.6 1 ph1  {sp_t cmo}] \
    [list $N 1 0.6 1 ph1b {cmo cmo}] \
    [list $N 2 0.6 1 ph2  {sp_t nbias}] \
    [list $N 2 0.6 1 ph2  {sn_t nbias}] \
    [list $N 1 0.6 1 ph1b {cmo cmo}] \
    [list $N 2 0.6 1 ph1  {sn_t cmo}] \
    [list $N 1 0.6 1 ph2  {sn_b vcm}] \
    [list $N 1 0.6 1 ph1  {sn_b outn}] ]

# CMFB switches (PMOS)
set swp [list \
    [list $P 2 0.5 1 ph1b {sp_b outp}] \
    [list $P 2 0.5 1 ph2b {sp_b vcm}] \
    [list $P 2 0.5 1 ph2b {sn_b vcm}] \
    [list $P 2 0.5 1 ph1b {sn_b outn}] ]

# PMOS cascodes XMPC1/2: 7 fingers of 10 um, A B alternating, dummies
set mpc [abrow [list $P 10 0.6 1 pcas {foldn outn}] [list $P 10 0.6 1 pcas {foldp outp}] \
               [list $P 10 0.6 1 vdd {vdd vdd}] 7]
# PMOS sources XMP1/2: 9 units of 2 fingers (180u, ng = 18), A B alternating
set mp [abrow [list $P 10 0.6 2 pbias {vdd foldn vdd}] [list $P 10 0.6 2 pbias {vdd foldp vdd}] \
              [list $P 10 0.6 2 vdd {vdd vdd vdd}] 9]

# ---------------------------------------------------------------------------
# Rows, bottom to top
# ---------------------------------------------------------------------------
set rowxmax 0
set y 0
foreach {name units tap gap} [list \
        mt   $mt   vss 1.0 \
        mtc  $mtc  vss 1.0 \
        pair $pair vss 1.0 \
        mnb  $mnb  vss 1.0 \
        mnc  $mnc  vss 1.0 \
        swn  $swn  vss 3.0 ] {
    lassign [row $name 0 $y $units $tap] top xend
    set y [expr {$top + $gap}]
}
# the PMOS rows share one n-well
set ynw0 [expr {$y - 1.2}]
foreach {name units tap gap} [list \
        swp  $swp  vdd 1.0 \
        mpc  $mpc  vdd 1.0 \
        mp   $mp   vdd 0.0 ] {
    lassign [row $name 0 $y $units $tap] top xend
    set y [expr {$top + $gap}]
}
set ynw1 [expr {$y + 0.2}]
rect nwell -1.0 $ynw0 [expr {$rowxmax + 1.0}] $ynw1
set ytop [expr {$y + 0.5}]

# ---------------------------------------------------------------------------
# Trunks (Metal4), one a net, right of the rows
# ---------------------------------------------------------------------------
set xt0 [expr {$rowxmax + 2.0}]
set xedge $xt0
foreach n $nets {
    set xtr($n) [g [expr {$xedge + [tkw $n] / 2.0}]]
    set xedge [expr {$xedge + [tkw $n] + 0.5}]
}
set xcap0 [expr {$xedge + 4.0}]

# caps: name top bottom w, stacked in one column
set caps {
    CL1 outp vss  18.2
    CC1 cmo  outp 13.31
    CS1 sp_t sp_b 9.35
    CS2 sn_t sn_b 9.35
    CC2 cmo  outn 13.31
    CL2 outn vss  18.2
}
set yc 0
set ycaps {}
foreach {cn top bot w} $caps {
    set h [expr {$w / 2.0 + 0.6}]
    set c [magic::gencell_makecell sg13g2::cap_cmim w $w l $w doports 0]
    load ota
    set yc [expr {$yc + $h}]
    set xc [g [expr {$xcap0 + $h}]]
    set ycc [g $yc]
    box values $xc $ycc $xc $ycc
    getcell $c child 0 0
    identify $cn
    # bottom plate: Metal5 tab at the lower edge, left to the trunk
    set yb [expr {$ycc - $h + 0.1}]
    rect metal5 [expr {$xtr($bot) - 0.5}] $yb [expr {$xc - $h + 0.5}] [expr {$yb + 1.5}]
    rect via4 [expr {$xtr($bot) - 0.15}] [expr {$yb + 0.2}] [expr {$xtr($bot) + 0.15}] [expr {$yb + 1.3}]
    lappend ycaps [list $bot [expr {$yb + 0.75}]]
    # top plate: TopMetal1 tab at the upper edge, left to the trunk, then
    # TopVia1 to a Metal5 island and Via4 to the trunk
    set yt [expr {$ycc + $w / 2.0 - 0.2 - 2.0}]
    rect metal6 [expr {$xtr($top) - 1.0}] $yt [expr {$xc}] [expr {$yt + 2.0}]
    rect via5 [expr {$xtr($top) - 0.5}] [expr {$yt + 0.5}] [expr {$xtr($top) + 0.5}] [expr {$yt + 1.5}]
    rect metal5 [expr {$xtr($top) - 0.6}] [expr {$yt + 0.4}] [expr {$xtr($top) + 0.6}] [expr {$yt + 1.6}]
    rect via4 [expr {$xtr($top) - 0.15}] [expr {$yt + 0.5}] [expr {$xtr($top) + 0.15}] [expr {$yt + 1.5}]
    lappend ycaps [list $top [expr {$yt + 1.0}]]
    set yc [expr {$yc + $h + 2.5}]
}
set ycapt [expr {$yc - 2.5}]
if {$ycapt > $ytop} { set ytop $ycapt }

# tracks to their trunks
foreach t $tracks {
    lassign $t n y x1
    set hw [expr {[trw $n] / 2.0}]
    set hk [expr {[tkw $n] / 2.0}]
    rect metal3 $x1 [expr {$y - $hw}] [expr {$xtr($n) + $hk + 0.05}] [expr {$y + $hw}]
    rect via3 [expr {$xtr($n) - $hk + 0.05}] [expr {$y - $hw + 0.05}] \
              [expr {$xtr($n) + $hk - 0.05}] [expr {$y + $hw - 0.05}]
}

# trunks from their lowest to their highest track or tab, a port labelled
# at the top end of its trunk
foreach t $tracks { lappend span([lindex $t 0]) [lindex $t 1] }
foreach t $ycaps { lappend span([lindex $t 0]) [lindex $t 1] }
set k 1
foreach n $nets {
    set hk [expr {[tkw $n] / 2.0}]
    set ys [lsort -real $span($n)]
    set y1 [expr {[lindex $ys end] + 1.0}]
    rect metal4 [expr {$xtr($n) - $hk}] [expr {[lindex $ys 0] - 1.0}] [expr {$xtr($n) + $hk}] $y1
    if {[lsearch $ports $n] >= 0} {
        box values [g [expr {$xtr($n) - $hk}]] [g [expr {$y1 - 0.5}]] \
                   [g [expr {$xtr($n) + $hk}]] [g $y1]
        label $n FreeSans 0.2 0 0 0 c metal4
        port make $k
        incr k
    }
}

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------
select top cell
puts "ota: bounding box [box values] um"
drc on
drc check
drc catchup
puts "ota: Magic DRC count [drc list count total]"
gds write $out/ota.gds
quit -noprompt
