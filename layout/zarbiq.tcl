# GEOMETRY
set grid 0.005
set track_pitch 1.0
set track_width 0.3
set drop_width 0.3
set via_size 0.2
set channel_gap 2.5
set block_gap 6.0
set edge_margin 8.0
set strap_width 4.0

source layout/geometry.tcl
units microns
snap internal

# BLOCKS
# each drawn block is read from its own GDS; the integrators keep their ports on Metal4
# trunks inside the cell, the bias and driver on Metal4 pins at their top edge
set blocks {integ1 integ2 bias driver}
set in build/layout
if {[info exists env(LAYOUT_IN)]} {
    set in $env(LAYOUT_IN)
}
# read as they are, so the resistor layers that Magic can't write stay in the blocks
gds readonly true
foreach block $blocks {
    gds read $in/$block.gds
}

proc pin_points {block names} {
    global pin_x pin_y cell_box
    load $block
    select top cell
    set cell_box($block) [box values]
    foreach name $names {
        if {[catch {findlabel $name}]} {
            error "$block has no port $name"
        }
        lassign [box values] x1 y1 x2 y2
        set pin_x($block,$name) [expr {($x1 + $x2) / 2.0}]
        set pin_y($block,$name) [expr {($y1 + $y2) / 2.0}]
    }
}
# NETS
# net: the block pins it joins; OAP and V1P of integ1 meet here, so the loop benches break
# the loop at those two pins
set nets {
    VDD   {integ1.VDD integ2.VDD bias.VDD driver.VDD}
    VSS   {integ1.VSS integ2.VSS bias.VSS driver.VSS}
    EN    {bias.EN driver.EN}
    PHI1  {driver.PHI1}
    PHI2  {driver.PHI2}
    VOCM  {integ1.VOCM integ2.VOCM}
    INP   {integ1.INP}
    INN   {integ1.INN}
    V1P   {integ1.OAP integ1.V1P integ2.V1P}
    V1N   {integ1.OAN integ1.V1N integ2.V1N}
    OUTP  {integ2.OAP integ2.V2P integ1.V2P}
    OUTN  {integ2.OAN integ2.V2N integ1.V2N}
    VBP   {bias.VBP integ1.VBP integ2.VBP}
    VBPC  {bias.VBPC integ1.VBPC integ2.VBPC}
    VBNC  {bias.VBNC integ1.VBNC integ2.VBNC}
    VCMB  {bias.VCMB integ1.VCMB integ2.VCMB driver.VCMB}
    VICM  {bias.VICM integ1.VICM integ2.VICM}
    P1E   {driver.P1E integ1.P1E integ2.P1E}
    P1EB  {driver.P1EB integ1.P1EB integ2.P1EB}
    P1L   {driver.P1L integ1.P1L integ2.P1L}
    P1LB  {driver.P1LB integ1.P1LB integ2.P1LB}
    P2E   {driver.P2E integ1.P2E integ2.P2E}
    P2EB  {driver.P2EB integ1.P2EB integ2.P2EB}
    P2L   {driver.P2L integ1.P2L integ2.P2L}
    P2LB  {driver.P2LB integ1.P2LB integ2.P2LB}
    RST   {driver.RST integ1.RST integ2.RST}
    RSTB  {driver.RSTB integ1.RSTB integ2.RSTB}
}

foreach {net pins} $nets {
    foreach pin $pins {
        lassign [split $pin .] block name
        dict lappend block_pins $block $name
    }
}
foreach block $blocks {
    pin_points $block [dict get $block_pins $block]
}

# CHANNEL TRACKS
# top to bottom; S is a VSS shield track and - an empty place. Each pair of a differential
# signal and each early and late phase pair lie side by side and span the same length. The
# two sides of v1 and of the output stand two places apart and three from the next net, with
# no shield beside them: at one place apart their coupling loaded OTA2's phase-2 loop with
# some 60 fF a side, and shields beside the output pair added 9 fF a side. The two lines of
# an early pair switch against each other, so a shield stands between them, which keeps the
# coupling out of the fall time that the charge budget assumes.
set tracks {
    INP INN - - V1P - V1N - - OUTP - OUTN - - VOCM VBP VBPC VBNC VCMB S VICM S
    P1E S P1EB S P1L P1LB S P2E S P2EB S P2L P2LB S RST RSTB EN PHI1 PHI2 VDD VSS
}
set pairs {INP INN V1P V1N OUTP OUTN P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB}
# every port on the left edge; the outputs too, because their tracks must reach integ1's C5
# at the left, and a right-edge port would add a third to their wiring
set left_ports {INP INN OUTP OUTN VOCM EN PHI1 PHI2}

# PLACEMENT
# integ1 and integ2 side by side on one baseline and the channel below them; the driver
# below integ1 and the bias below integ2, each right of its integrator's port column, so
# that no drop from an integrator meets one from below
proc box_of {block} {
    global cell_box
    return $cell_box($block)
}
proc pin_span {block} {
    global pin_x
    set x1 1e9
    set x2 -1e9
    foreach key [array names pin_x "$block,*"] {
        set x1 [expr {min($x1, $pin_x($key))}]
        set x2 [expr {max($x2, $pin_x($key))}]
    }
    return [list $x1 $x2]
}

set track_count [llength $tracks]
set channel_height [expr {($track_count + 1) * $track_pitch}]
lassign [box_of driver] dx1 dy1 dx2 dy2
lassign [box_of bias] bx1 by1 bx2 by2
lassign [box_of integ1] ax1 ay1 ax2 ay2
lassign [box_of integ2] cx1 cy1 cx2 cy2
set low_height [expr {max($dy2 - $dy1, $by2 - $by1)}]

# y of the blocks' edges
set lower_top [expr {$edge_margin + $low_height}]
set channel_bottom [expr {$lower_top + $channel_gap}]
set channel_top [expr {$channel_bottom + $channel_height}]
set integ_bottom [expr {$channel_top + $channel_gap}]

lassign [pin_span integ1] p1 integ1_pins_right
set origin(integ1) [list [expr {$edge_margin - $ax1}] [expr {$integ_bottom - $ay1}]]
set driver_left [expr {[lindex $origin(integ1) 0] + $integ1_pins_right + $block_gap}]
set origin(driver) [list [expr {$driver_left - $dx1}] [expr {$lower_top - $dy2}]]
set integ2_left [expr {max([lindex $origin(integ1) 0] + $ax2, $driver_left + ($dx2 - $dx1)) + $block_gap}]
set origin(integ2) [list [expr {$integ2_left - $cx1}] [expr {$integ_bottom - $cy1}]]
lassign [pin_span integ2] p1 integ2_pins_right
set bias_left [expr {[lindex $origin(integ2) 0] + $integ2_pins_right + $block_gap}]
set origin(bias) [list [expr {$bias_left - $bx1}] [expr {$lower_top - $by2}]]

# WIRING
# the top's own wires are a cell of their own, so the top's extraction gives their
# capacitance apart from the blocks'
load zarbiq_wiring
snap internal
box 0 0 0 0
set right_edge [expr {max([lindex $origin(integ2) 0] + $cx2, [lindex $origin(bias) 0] + $bx2) + $edge_margin}]

# TRACK Y
set y [expr {$channel_top - $track_pitch}]
set shields {}
foreach track $tracks {
    if {$track eq "S"} {
        lappend shields $y
    } elseif {$track ne "-"} {
        set track_y($track) $y
    }
    set y [expr {$y - $track_pitch}]
}

# DROPS
# Metal4 from each pin to its net's track: down from an integrator's trunk, up from the
# top edge of the driver or bias
set drops {}
set wires {}
foreach {net pins} $nets {
    foreach pin $pins {
        lassign [split $pin .] block name
        if {![info exists pin_x($block,$name)]} {
            error "$block has no port $name"
        }
        lassign $origin($block) ox oy
        set x [on_grid [expr {$ox + $pin_x($block,$name)}]]
        set y [expr {$oy + $pin_y($block,$name)}]
        lappend drops [list $net $x $y $block $name]
    }
}

# two drops of other nets must not share a column where their spans meet
proc drop_span {drop} {
    global track_y
    lassign $drop net x y
    set ty $track_y($net)
    return [list [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
}
foreach a $drops {
    foreach b $drops {
        if {[lindex $a 0] eq [lindex $b 0]} {
            continue
        }
        if {abs([lindex $a 1] - [lindex $b 1]) < $drop_width + 0.21} {
            lassign [drop_span $a] a1 a2
            lassign [drop_span $b] b1 b2
            if {$a1 < $b2 + 0.21 && $b1 < $a2 + 0.21} {
                error "drops of [lindex $a 0] and [lindex $b 0] meet at x = [lindex $a 1]"
            }
        }
    }
}

set hw [expr {$drop_width / 2.0}]
foreach drop $drops {
    lassign $drop net x y block
    set ty $track_y($net)
    rect metal4 [expr {$x - $hw}] [expr {min($y, $ty) - 0.15}] [expr {$x + $hw}] [expr {max($y, $ty) + 0.15}]
    square via3 $x $ty $via_size
    dict lappend track_xs $net $x
    lappend wires [list $net $block.[lindex $drop 4] metal4 [expr {abs($y - $ty) + 0.3}] $drop_width]
}

# TRACKS
# a port's track runs to the left edge; the two tracks of a pair span the union of their drops
foreach net [dict keys $track_xs] {
    set xs [dict get $track_xs $net]
    set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach net $left_ports {
    set span($net) [list 0.0 [lindex $span($net) 1]]
}
foreach {p n} $pairs {
    lassign $span($p) p1 p2
    lassign $span($n) n1 n2
    set span($p) [list [expr {min($p1, $n1)}] [expr {max($p2, $n2)}]]
    set span($n) $span($p)
}
set hw [expr {$track_width / 2.0}]
foreach net [array names span] {
    lassign $span($net) x1 x2
    set ty $track_y($net)
    rect metal3 [expr {$x1 - 0.2}] [expr {$ty - $hw}] [expr {$x2 + 0.2}] [expr {$ty + $hw}]
    lappend wires [list $net track metal3 [expr {$x2 - $x1 + 0.4}] $track_width]
}

# shield tracks span the channel and take a via from every VSS drop that crosses them
set vss_xs [dict get $track_xs VSS]
set shield_left [expr {[tcl::mathfunc::min {*}$vss_xs] - 0.2}]
set shield_right [expr {[tcl::mathfunc::max {*}[lmap net [array names span] {lindex $span($net) 1}]] + 0.2}]
set shield_right [expr {min($shield_right, $right_edge - 0.5)}]
foreach y $shields {
    rect metal3 $shield_left [expr {$y - $hw}] $shield_right [expr {$y + $hw}]
    foreach drop $drops {
        lassign $drop net x drop_y
        if {$net ne "VSS"} {
            continue
        }
        lassign [drop_span $drop] y1 y2
        if {$y > $y1 && $y < $y2} {
            square via3 $x $y $via_size
        }
    }
}

# SUPPLY STRAPS
# TopMetal2 along the channel from edge to edge; each supply track runs the width of the
# cell too and climbs to its strap in the left margin, clear of every drop
proc via_stack {x y} {
    square via4 $x $y 0.2
    square metal5 $x $y 0.6
    square via5 $x $y 0.62
    # Magic's TopVia2 is drawn with its TopMetal enclosure, 1.9 um at least
    square metal6 $x $y 2.4
    square via6 $x $y 2.0
}
set strap_y(VDD) [expr {$channel_bottom + $channel_height * 0.75}]
set strap_y(VSS) [expr {$channel_bottom + $channel_height * 0.25}]
set stack_x(VSS) 1.5
set stack_x(VDD) 5.5
set hs [expr {$strap_width / 2.0}]
foreach net {VDD VSS} {
    set ty $track_y($net)
    set sy $strap_y($net)
    set x $stack_x($net)
    rect metal7 -0.2 [expr {$sy - $hs}] $right_edge [expr {$sy + $hs}]
    rect metal3 0.2 [expr {$ty - 0.15}] [expr {$right_edge - 0.2}] [expr {$ty + 0.15}]
    square via3 $x $ty $via_size
    rect metal4 [expr {$x - 0.3}] [expr {min($ty, $sy) - 0.3}] [expr {$x + 0.3}] [expr {max($ty, $sy) + 0.3}]
    via_stack $x $sy
}

# NET LABELS
# every track carries its net's name, so the top's own extraction names its nets; inner nets
# that benches probe are labelled where they leave a block
foreach net [array names span] {
    lassign $span($net) x1 x2
    set ty $track_y($net)
    set x [expr {($x1 + $x2) / 2.0}]
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$ty - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$ty + 0.1}]]um
    label $net c metal3
}
select top cell
set cell_box(zarbiq_wiring) [box values]

# TOP CELL
load zarbiq
snap internal
box 0 0 0 0
foreach block $blocks {
    lassign $origin($block) x y
    place $block $x $y
}
place zarbiq_wiring 0 0

foreach {label block name} {S1P integ1 SUMP S1N integ1 SUMN
                            S2P integ2 SUMP S2N integ2 SUMN} {
    lassign $origin($block) ox oy
    if {![info exists pin_x($block,$name)]} {
        pin_points $block $name
        load zarbiq
    }
    set x [expr {$ox + $pin_x($block,$name)}]
    set y [expr {$oy + $pin_y($block,$name)}]
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $label c metal4
}

# PORTS
# on the cell's left edge: signal and control tracks on Metal3, the supplies on their
# TopMetal2 straps
foreach net $left_ports {
    set ty $track_y($net)
    box -0.2um [on_grid [expr {$ty - 0.15}]]um 0.3um [on_grid [expr {$ty + 0.15}]]um
    paint metal3
    label $net w metal3
    port make
}
foreach net {VDD VSS} {
    set sy $strap_y($net)
    box -0.2um [on_grid [expr {$sy - $hs}]]um 2um [on_grid [expr {$sy + $hs}]]um
    paint metal7
    label $net w metal7
    port make
}

# OUTPUT
set out [write_layout zarbiq]

# the top's own wires, a line each, for the loop benches' split of their capacitance
set handle [open $out/zarbiq_wires.tsv w]
puts $handle "# generated by layout/zarbiq.tcl\nnet\tpiece\tlayer\tlength_um\twidth_um"
foreach wire $wires {
    lassign $wire net piece layer length width
    puts $handle [format "%s\t%s\t%s\t%.3f\t%.3f" $net $piece $layer $length $width]
}
close $handle
select top cell
puts "zarbiq: box [box values], [llength $drops] drops, $track_count tracks"
