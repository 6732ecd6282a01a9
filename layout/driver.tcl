# GEOMETRY
set grid 0.005
# the kit's 0.22 um leaves a small device's gate contact too close to its drain and source pads
set gate_to_polycont 0.45
set column_gap 0.6
set tap_size 1.0
set well_margin 0.4
set channel_margin 1.2
set track_pitch 1.0
set track_width 0.3
set track_gap 0.6
set stub_width 0.28
set via_size 0.2
set topvia_size 0.62
set trunk_width 0.3
set trunk_pitch 1.0
set pin_pitch 1.5
set supply_width 2.0
set pin_rise 2.0
set segment_length 2.0
set segment_width 0.5
set cap_size 13.0
set cap_line_offset 2.6

source layout/geometry.tcl
set cell_name driver
units microns
snap internal

# DEVICES
# name type w l drain gate source; every NMOS body is VSS and every PMOS body VDD
set reset_devices {
    M1  p 0.3  0.5  ready_b EN      VDD
    M2  n 0.15 7    ready_b VCMB    VSS
    M3  p 0.6  0.13 st_p    ready_b VDD
    M4  p 0.6  0.13 run     ready_b st_p
    M5  n 0.3  0.13 st_n    ready_b VSS
    M6  n 0.3  0.13 run     ready_b st_n
    M7  p 0.6  0.13 VSS     run     st_p
    M8  n 0.3  0.13 VDD     run     st_n
    M9  p 0.6  0.13 hold    run     VDD
    M10 n 0.3  0.13 hold    run     VSS
    M11 p 0.6  0.13 RST     run     VDD
    M12 n 0.3  0.13 RST     run     VSS
    M13 p 0.6  0.13 RSTB    hold    VDD
    M14 n 0.3  0.13 RSTB    hold    VSS
}
# phase 1; phase 2 is the same with every number 36 higher and every 1 in a net name a 2
set phase_devices {
    M15 p 0.6  0.13 inb1    PHI1    VDD
    M16 n 0.3  0.13 inb1    PHI1    VSS
    M17 p 0.6  0.13 in1     inb1    VDD
    M18 n 0.3  0.13 in1     inb1    VSS
    M19 p 0.6  0.13 ne1_x   in1     VDD
    M20 p 0.6  0.13 ne1     hold    ne1_x
    M21 n 0.3  0.13 ne1     in1     VSS
    M22 n 0.3  0.13 ne1     hold    VSS
    M23 p 0.6  0.13 neb1    inb1    VDD
    M24 p 0.6  0.13 neb1    run     VDD
    M25 n 0.3  0.13 neb1    inb1    neb1_x
    M26 n 0.3  0.13 neb1_x  run     VSS
    M27 p 0.9  0.13 ner1    ne1     VDD
    M28 n 0.3  0.13 ner1    ne1     VSS
    M29 p 0.9  0.13 nebr1   neb1    VDD
    M30 n 0.3  0.13 nebr1   neb1    VSS
    M33 p 0.3  2.6  d1      in1     VDD
    M34 n 0.15 2.6  d1      in1     VSS
    M35 p 0.3  2.6  ind1    d1      VDD
    M36 n 0.15 2.6  ind1    d1      VSS
    M37 p 0.6  0.13 inbd1   ind1    VDD
    M38 n 0.3  0.13 inbd1   ind1    VSS
    M39 p 0.6  0.13 nl1     ind1    VDD
    M40 p 0.6  0.13 nl1     run     VDD
    M41 n 0.3  0.13 nl1     ind1    nl1_x
    M42 n 0.3  0.13 nl1_x   run     VSS
    M43 p 0.6  0.13 nlb1_x  inbd1   VDD
    M44 p 0.6  0.13 nlb1    hold    nlb1_x
    M45 n 0.3  0.13 nlb1    inbd1   VSS
    M46 n 0.3  0.13 nlb1    hold    VSS
    M47 p 0.6  0.13 P1L     nl1     VDD
    M48 n 0.3  0.13 P1L     nl1     VSS
    M49 p 0.6  0.13 P1LB    nlb1    VDD
    M50 n 0.3  0.13 P1LB    nlb1    VSS
}

proc phase_two {name} {
    return M[expr {[string range $name 1 end] + 36}]
}

foreach {name type w l drain gate source} $reset_devices {
    set device($name) [list $type $w $l $drain $gate $source]
}
foreach {name type w l drain gate source} $phase_devices {
    set device($name) [list $type $w $l $drain $gate $source]
    set device([phase_two $name]) [list $type $w $l {*}[string map {1 2} [list $drain $gate $source]]]
}

# COLUMNS
# one NMOS (row 0) under one PMOS (row 1) a column; T is a tap, - an empty place. Each
# early pair sits in the middle of its phase, the NOR and the NAND mirrored about the two
# strong inverters, under the pair's timing resistors.
set phase_columns {
    T   T
    M16 M15
    M18 M17
    M34 M33
    M36 M35
    M38 M37
    T   T
    M22 M20
    M21 M19
    M28 M27
    M30 M29
    M25 M23
    M26 M24
    T   T
    M42 M40
    M41 M39
    M48 M47
    M50 M49
    M45 M43
    M46 M44
    T   T
}
set reset_columns {
    T   T
    M2  M1
    M5  M3
    M6  M4
    M8  M7
    M10 M9
    M12 M11
    M14 M13
    T   T
}
set columns $phase_columns
lappend columns {*}$reset_columns
foreach {n p} $phase_columns {
    foreach name {n p} {
        if {[string match M* [set $name]]} {
            set $name [phase_two [set $name]]
        }
    }
    lappend columns $n $p
}

# TIMING RESISTORS
# Each early pair's resistors are 2 um segments of one array: a dummy, 11 in series for
# PxE (22 um), 19 in series for PxEB (38 um) and a dummy. The dummies are tied to the ring.
# Both outputs leave side by side from the two segments where the resistors meet, and each
# input from its resistor's far end.
set early_segments 11
set complement_segments 19
set segment_count [expr {$early_segments + $complement_segments + 2}]
set array_name [magic::gencell_makecell sg13g2::rppd w $segment_width l $segment_length \
    nx $segment_count bar 0 guard 1 vias 0]
load $array_name
select top cell
set cell_box($array_name) [box values]
for {set k 0} {$k < $segment_count} {incr k} {
    findlabel R1_$k
    set segment_x($k) [lindex [box values] 0]
}
findlabel R1_0
set pad_y [lindex [box values] 1]

set cap_name [magic::gencell_makecell sg13g2::cap_cmim w $cap_size l $cap_size]
load $cap_name
select top cell
set cell_box($cap_name) [box values]

foreach name [array names device] {
    lassign $device($name) type w l
    set key($name) [device_cell $type $w $l]
}

load $cell_name
snap internal
box 0 0 0 0
select clear

# the kit's resistor cell has a box wider than its shapes, so it is placed by its origin
proc place_origin {cell x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
}

# COLUMN PLACES
set x 0.0
set places {}
set row_bottom(0) 0.0
set row_top(0) 0.0
set row_bottom(1) 0.0
set row_top(1) 0.0
foreach {n p} $columns {
    set width 0.0
    foreach name [list $n $p] row {0 1} {
        if {$name eq "T"} {
            set width [expr {max($width, $tap_size)}]
            set row_top($row) [expr {max($row_top($row), $tap_size / 2.0)}]
            set row_bottom($row) [expr {min($row_bottom($row), -$tap_size / 2.0)}]
        } elseif {$name ne "-"} {
            lassign $cell_box($terminal($key($name))) x1 y1 x2 y2
            set width [expr {max($width, $x2 - $x1)}]
            set row_top($row) [expr {max($row_top($row), $y2)}]
            set row_bottom($row) [expr {min($row_bottom($row), $y1)}]
        }
    }
    lappend places [list $n $p [expr {$x + $width / 2.0}]]
    set x [expr {$x + $width + $column_gap}]
}
set row_right [expr {$x - $column_gap}]
set phase_width [expr {[llength $phase_columns] / 2}]
set reset_width [expr {[llength $reset_columns] / 2}]
set reset_centre [expr {([lindex $places $phase_width 2] + [lindex $places [expr {$phase_width + $reset_width - 1}] 2]) / 2.0}]
foreach place $places {
    set column_x([lindex $place 0]) [lindex $place 2]
}
set inverters(1) {M28 M30}
set inverters(2) [list [phase_two M28] [phase_two M30]]

# row 2: the two resistor arrays and C1, under the top edge, so that the early outputs
# reach their pins without crossing the cell
lassign $cell_box($array_name) ax1 ay1 ax2 ay2
lassign $cell_box($cap_name) cx1 cy1 cx2 cy2
# the top plate's island lies under C1
set row_bottom(2) [expr {min($ay1, $cy1 - 2.6)}]
set row_top(2) [expr {max($ay2, $cy2)}]
set array_lift [expr {$row_top(2) - $ay2}]
set junction [expr {($segment_x($early_segments) + $segment_x([expr {$early_segments + 1}])) / 2.0}]
foreach phase {1 2} {
    lassign $inverters($phase) early complement
    set array_x($phase) [expr {($column_x($early) + $column_x($complement)) / 2.0 - $junction}]
}

# STUBS
# {net x row dy direction}: Metal2 up from a drain, source, tap or top pad into the channel
# above its row, down from a gate or bottom pad into the channel below; a cap line is Metal4
set stubs {}
foreach place $places {
    lassign $place n p xc
    foreach name [list $n $p] row {0 1} {
        if {$name eq "T"} {
            lappend stubs [list [expr {$row == 0 ? "VSS" : "VDD"}] $xc $row -0.2 up]
        } elseif {$name ne "-"} {
            lassign $device($name) type w l drain gate source
            foreach pin {D S} net [list $drain $source] {
                lassign $terminal($key($name),$pin) tx ty
                lappend stubs [list $net [expr {$xc + $tx}] $row $ty up]
            }
            lassign $terminal($key($name),G) tx ty
            lappend stubs [list $gate [expr {$xc + $tx}] $row $ty down]
        }
    }
}

set pad_vias {}
set early_last $early_segments
set complement_first [expr {$early_segments + 1}]
set complement_last [expr {$early_segments + $complement_segments}]
foreach phase {1 2} {
    set ax $array_x($phase)
    # the complement's far end lies at the top after an even count of segments, else at the bottom
    set far_side [expr {$complement_segments % 2 ? -1 : 1}]
    foreach {net k side} [list ner$phase 1 -1 P${phase}E $early_last 1 P${phase}EB $complement_first 1 \
            nebr$phase $complement_last $far_side VSS 0 1] {
        set x [expr {$ax + $segment_x($k)}]
        set dy [expr {$array_lift + $side * $pad_y}]
        lappend stubs [list $net $x 2 $dy [expr {$side > 0 ? "up" : "down"}]]
        lappend pad_vias $x $dy
    }
}

set half_cap $cx2
set cap_lines [list [expr {$reset_centre - $cap_line_offset}] [expr {$reset_centre + $cap_line_offset}]]
lappend stubs [list ready_b [lindex $cap_lines 0] 2 [expr {-$half_cap - 1.9}] line]
lappend stubs [list VSS [lindex $cap_lines 1] 2 [expr {-$half_cap + 0.3}] line]

# PORTS
set ports {VDD VSS EN VCMB PHI1 PHI2 P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB}
set supplies {VDD VSS}

# HALF-CHANNELS
# channel k lies below row k; its lower half takes stubs from the row below, its upper
# half stubs from the row above
set reach [dict create]
foreach stub $stubs {
    lassign $stub net x row dy direction
    if {$direction eq "up"} {
        set place "[expr {$row + 1}] lower"
    } else {
        set place "$row upper"
    }
    dict lappend reach $place $net $x
}
set net_places [dict create]
dict for {place items} $reach {
    foreach {net x} $items {
        dict set net_places $net $place 1
    }
}

# TRUNKS
# a Metal4 trunk for every net in more than one half-channel and for every port, each in
# its own column; port trunks run on up to the top edge as the cell's pins
set trunk_nets {}
dict for {net places_of} $net_places {
    if {[dict size $places_of] > 1 || [lsearch $ports $net] >= 0} {
        lappend trunk_nets $net
    }
}
set wanted {}
foreach net $trunk_nets {
    set sum 0.0
    set count 0
    foreach stub $stubs {
        if {[lindex $stub 0] eq $net} {
            set sum [expr {$sum + [lindex $stub 1]}]
            incr count
        }
    }
    lappend wanted [list $net [expr {$sum / $count}]]
}

proc trunk_span {net} {
    global supplies supply_width trunk_width
    return [expr {[lsearch $supplies $net] >= 0 ? $supply_width : $trunk_width}]
}

proc trunk_distance {a b} {
    global ports trunk_pitch pin_pitch
    set distance [expr {([trunk_span $a] + [trunk_span $b]) / 2.0 + $trunk_pitch - 0.3}]
    if {[lsearch $ports $a] >= 0 && [lsearch $ports $b] >= 0} {
        set distance [expr {max($distance, $pin_pitch)}]
    }
    return $distance
}

set previous ""
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net x
    if {$previous ne ""} {
        set x [expr {max($x, $trunk_x($previous) + [trunk_distance $previous $net])}]
    }
    set moved 1
    while {$moved} {
        set moved 0
        foreach line_x $cap_lines {
            set clear [expr {([trunk_span $net] + $trunk_width) / 2.0 + $trunk_pitch - 0.3}]
            if {abs($x - $line_x) < $clear - 1e-6} {
                set x [expr {$line_x + $clear}]
                set moved 1
            }
        }
    }
    set trunk_x($net) [on_grid $x]
    set previous $net
}

# TRACKS
# one Metal3 track a net in each half-channel it reaches, packed left to right
set track_count [dict create]
dict for {place items} $reach {
    set spans [dict create]
    foreach {net x} $items {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set intervals {}
    dict for {net span} $spans {
        lassign $span x1 x2
        if {[info exists trunk_x($net)]} {
            set x1 [expr {min($x1, $trunk_x($net))}]
            set x2 [expr {max($x2, $trunk_x($net))}]
        }
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {min($x1 - 0.2, $middle - 0.5)}]
        set x2 [expr {max($x2 + 0.2, $middle + 0.5)}]
        lappend intervals [list $net $x1 $x2]
    }
    set ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set index 0
        foreach end $ends {
            if {$end + $track_gap <= $x1} {
                break
            }
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $index $x2
        }
        set track_index($place,$net) $index
        set track_extent($place,$net) [list $x1 $x2]
    }
    dict set track_count $place [llength $ends]
}

# Y POSITIONS
set y 0.0
for {set k 0} {$k <= 3} {incr k} {
    set y [expr {$y + $channel_margin}]
    foreach half {lower upper} {
        set count 0
        if {[dict exists $track_count "$k $half"]} {
            set count [dict get $track_count "$k $half"]
        }
        set half_y($k,$half) $y
        set y [expr {$y + $count * $track_pitch}]
    }
    set y [expr {$y + $channel_margin - $track_pitch}]
    if {$k < 3} {
        set row_y($k) [on_grid [expr {$y - $row_bottom($k)}]]
        set y [expr {$row_y($k) + $row_top($k)}]
    }
}
set top_y [on_grid [expr {$y - $channel_margin + $track_pitch + $pin_rise}]]

proc track_y {place net} {
    global half_y track_index track_pitch
    lassign $place k half
    return [expr {$half_y($k,$half) + $track_index($place,$net) * $track_pitch}]
}

# DRAW ROWS
foreach place $places {
    lassign $place n p xc
    foreach name [list $n $p] row {0 1} {
        set yc $row_y($row)
        if {$name eq "T"} {
            set half [expr {$tap_size / 2.0}]
            if {$row == 0} {
                set diff psd
                set contact psc
            } else {
                set diff nsd
                set contact nsc
            }
            rect $diff [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
            rect $contact [expr {$xc - $half + 0.12}] [expr {$yc - $half + 0.12}] [expr {$xc + $half - 0.12}] [expr {$yc + $half - 0.12}]
            rect metal1 [expr {$xc - $half + 0.07}] [expr {$yc - $half + 0.07}] [expr {$xc + $half - 0.07}] [expr {$yc + $half - 0.07}]
            square via1 $xc $yc $via_size
        } elseif {$name ne "-"} {
            set cell $terminal($key($name))
            place $cell $xc $yc
            # widen the drain and source pads, which are under Metal1's minimum area on a small device
            foreach pin {D S} {
                lassign $terminal($key($name),$pin) tx ty
                rect metal1 [expr {$xc + $tx - 0.13}] [expr {$yc + $ty}] [expr {$xc + $tx + 0.13}] [expr {$yc + $ty + 0.4}]
            }
        }
    }
}
rect nwell [expr {-$well_margin}] [expr {$row_y(1) + $row_bottom(1) - $well_margin}] \
    [expr {$row_right + $well_margin}] [expr {$row_y(1) + $row_top(1) + $well_margin}]

# DRAW RESISTOR ARRAYS
# every head gets a Metal1 pad of Metal1's minimum area; series links join neighbouring
# pads, alternately at the top and the bottom, and the dummies' pads reach the ring
foreach phase {1 2} {
    set ax $array_x($phase)
    set yc [expr {$row_y(2) + $array_lift}]
    place_origin $array_name $ax $yc
    for {set k 0} {$k < $segment_count} {incr k} {
        foreach side {1 -1} {
            set sx [expr {$ax + $segment_x($k)}]
            set py [expr {$yc + $side * $pad_y}]
            rect metal1 [expr {$sx - 0.23}] [expr {$py - 0.145}] [expr {$sx + 0.23}] [expr {$py + 0.145}]
        }
    }
    set links {}
    for {set k 1} {$k < $early_last} {incr k} {
        lappend links $k [expr {$k % 2 ? 1 : -1}]
    }
    for {set k $complement_first} {$k < $complement_last} {incr k} {
        lappend links $k [expr {($k - $complement_first) % 2 ? 1 : -1}]
    }
    foreach {k side} $links {
        set py [expr {$yc + $side * $pad_y}]
        rect metal1 [expr {$ax + $segment_x($k)}] [expr {$py - 0.145}] \
            [expr {$ax + $segment_x([expr {$k + 1}])}] [expr {$py + 0.145}]
    }
    foreach k [list 0 [expr {$segment_count - 1}]] toward {-1 1} {
        set sx [expr {$ax + $segment_x($k)}]
        foreach side {1 -1} {
            set py [expr {$yc + $side * $pad_y}]
            rect metal1 $sx [expr {$py - 0.145}] [expr {$sx + $toward * 0.89}] [expr {$py + 0.145}]
        }
    }
}

foreach {x dy} $pad_vias {
    set py [expr {$row_y(2) + $dy}]
    square via1 $x $py $via_size
    rect metal2 [expr {$x - $stub_width / 2.0}] [expr {$py - 0.2}] [expr {$x + $stub_width / 2.0}] [expr {$py + 0.2}]
}

# DRAW C1
# the top plate reaches its line through TopMetal1, a TopVia1 onto a Metal5 island below
# the plate and Via4; the bottom plate's line starts at a Via4 in its lower margin
set yc $row_y(2)
set xc $reset_centre
place_origin $cap_name $xc $yc
set edge [expr {$yc - $half_cap}]
lassign $cap_lines top_line bottom_line
rect metal5 [expr {$top_line - 0.4}] [expr {$edge - 2.5}] [expr {$xc + 0.4}] [expr {$edge - 0.3}]
square via5 $xc [expr {$edge - 0.61}] $topvia_size
rect metal6 [expr {$xc - 2.0}] [expr {$edge - 1.24}] [expr {$xc + 2.0}] [expr {$edge + 1.5}]
square via4 $top_line [expr {$edge - 1.9}] $via_size
square via4 $bottom_line [expr {$edge + 0.3}] $via_size

# DRAW STUBS
set hw [expr {$stub_width / 2.0}]
foreach stub $stubs {
    lassign $stub net x row dy direction
    set y [expr {$row_y($row) + $dy}]
    if {$direction eq "up"} {
        set place "[expr {$row + 1}] lower"
    } else {
        set place "$row upper"
    }
    set ty [track_y $place $net]
    switch $direction {
        up {
            rect metal2 [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$ty + 0.15}]
            square via2 $x $ty $via_size
        }
        down {
            rect metal2 [expr {$x - $hw}] [expr {$ty - 0.15}] [expr {$x + $hw}] $y
            square via2 $x $ty $via_size
        }
        line {
            rect metal4 [expr {$x - $trunk_width / 2.0}] [expr {$ty - 0.15}] [expr {$x + $trunk_width / 2.0}] [expr {$y + 0.15}]
            square via3 $x $ty $via_size
        }
    }
}

# DRAW TRACKS AND TRUNKS
set hw [expr {$track_width / 2.0}]
set trunk_low [dict create]
set trunk_high [dict create]
dict for {place items} $reach {
    foreach net [lsort -unique [dict keys [dict create {*}$items]]] {
        lassign $track_extent($place,$net) x1 x2
        set ty [track_y $place $net]
        rect metal3 $x1 [expr {$ty - $hw}] $x2 [expr {$ty + $hw}]
        if {[info exists trunk_x($net)]} {
            square via3 $trunk_x($net) $ty $via_size
            if {![dict exists $trunk_low $net] || $ty < [dict get $trunk_low $net]} {
                dict set trunk_low $net $ty
            }
            if {![dict exists $trunk_high $net] || $ty > [dict get $trunk_high $net]} {
                dict set trunk_high $net $ty
            }
        }
    }
}
foreach net $trunk_nets {
    set half [expr {[trunk_span $net] / 2.0}]
    set y1 [expr {[dict get $trunk_low $net] - 0.3}]
    if {[lsearch $ports $net] >= 0} {
        set y2 $top_y
    } else {
        set y2 [expr {[dict get $trunk_high $net] + 0.3}]
    }
    rect metal4 [expr {$trunk_x($net) - $half}] $y1 [expr {$trunk_x($net) + $half}] $y2
}

# PORT LABELS
# at the upper end of each pin, on the top edge
foreach net $ports {
    set x $trunk_x($net)
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$top_y - 0.2}]]um [on_grid [expr {$x + 0.1}]]um [on_grid $top_y]um
    label $net c metal4
    port make
}

# OUTPUT
select top cell
lassign [box values] left bottom right top
puts "driver: box $left $bottom $right $top"
foreach net $ports {
    puts "driver: pin $net at [format %.3f [expr {$trunk_x($net) - $left}]]"
}
set out [write_layout $cell_name]
