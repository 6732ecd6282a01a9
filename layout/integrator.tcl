# GEOMETRY
set grid 0.005
set stub_width 0.28
set track_width 0.3
if {![info exists track_pitch]} {
    set track_pitch 1.0
}
set trunk_width 0.3
if {![info exists trunk_pitch]} {
    set trunk_pitch 1.0
}
set shield_width 0.24
set via_size 0.2
set topvia_size 0.62
set channel_margin 1.2
set unit_gap 0.6
set well_gap 3.0
set well_margin 0.4
set tap_width 1.0
set tap_height 1.0
set cap_pitch_x 8.7
set cap_pitch_y 10.5
set plate [expr {$unit_cap + 1.2}]
set lane_pitch 0.5
set lane_width 0.25
set centre_gap 5.5
# the kit's 0.22 um leaves a small device's gate contact too close to its drain and source pads
set gate_to_polycont 0.45

source layout/geometry.tcl

# DEVICE CELLS
units microns
snap internal

proc cap_cell {} {
    global cell_box unit_cap cap_name cell_name
    if {![info exists cap_name]} {
        set cap_name [magic::gencell_makecell sg13g2::cap_cmim w $unit_cap l $unit_cap]
        load $cap_name
        select top cell
        set cell_box($cap_name) [box values]
        load $cell_name
    }
    return $cap_name
}

foreach {name type w l drain gate source bulk} $device_table {
    set device($name) [list $type $w $l $drain $gate $source $bulk]
}
cap_cell

load $cell_name
snap internal
box 0 0 0 0
select clear

# UNIT PLACES
# Every drawn unit leaves stubs: {net x y direction}, up from a drain, source or tap, down from a gate
set stubs {}
set use_count [dict create]
foreach row $rows {
    foreach entry [lindex $row 2] {
        if {[info exists device($entry)]} {
            dict incr use_count $entry
        }
    }
}
foreach name [array names device] {
    if {![dict exists $use_count $name]} {
        error "device $name is placed in no row"
    }
}

proc unit_shape {name} {
    global device use_count
    lassign $device($name) type w l
    set count [dict get $use_count $name]
    set unit [on_grid [expr {double($w) / $count}]]
    if {abs($unit * $count - $w) > 1e-6} {
        error "$name: $w um does not split into $count units on the grid"
    }
    return [list $type $unit $l]
}

set row_layout {}
foreach row $rows {
    lassign $row type well entries
    set x 0.0
    set units {}
    set well_net $well
    set groups {}
    set group_start $x
    foreach entry $entries {
        if {[string match @* $entry]} {
            set x [expr {max($x, [string range $entry 1 end])}]
            continue
        }
        if {$entry eq "|"} {
            lappend groups [list $well_net $group_start [expr {$x - $unit_gap}]]
            set x [expr {$x + $well_gap}]
            set group_start $x
            set well_net ""
            continue
        }
        if {$well_net eq ""} {
            set well_net $entry
            continue
        }
        if {$entry eq "T"} {
            set half [expr {$tap_width / 2.0}]
            lappend units [list tap [expr {$x + $half}] $well_net]
            set x [expr {$x + $tap_width + $unit_gap}]
            continue
        }
        if {[string match D:* $entry]} {
            set shape [unit_shape [string range $entry 2 end]]
            set nets [list $well_net $well_net $well_net]
        } else {
            set shape [unit_shape $entry]
            lassign $device($entry) dtype w l drain gate source bulk
            if {$dtype ne $type} {
                error "$entry is not a ${type}mos"
            }
            if {$bulk ne $well_net} {
                error "$entry has bulk $bulk in a $well_net well"
            }
            set nets [list $drain $gate $source]
        }
        set key [device_cell {*}$shape]
        set cell $terminal($key)
        lassign $cell_box($cell) x1 y1 x2 y2
        set centre [expr {$x - $x1}]
        lappend units [list mos $centre $key $nets]
        set x [expr {$centre + $x2 + $unit_gap}]
    }
    lappend groups [list $well_net $group_start [expr {$x - $unit_gap}]]
    lappend row_layout [list $type $units $groups]
}

# ROW HEIGHTS AND CHANNEL NETS
# channel k lies below row k; its lower tracks take what row k-1 brings up, its upper tracks
# what row k brings down; the top channel's upper tracks take the capacitor lines
set row_count [llength $row_layout]
for {set k 0} {$k <= $row_count} {incr k} {
    set channel_nets($k,lower) {}
    set channel_nets($k,upper) {}
}
set index 0
foreach row $row_layout {
    lassign $row type units groups
    set top 0.0
    set bottom 0.0
    foreach unit $units {
        if {[lindex $unit 0] eq "tap"} {
            set top [expr {max($top, $tap_height / 2.0)}]
            set bottom [expr {min($bottom, -$tap_height / 2.0)}]
            lappend channel_nets([expr {$index + 1}],lower) [lindex $unit 2]
            continue
        }
        lassign $unit kind centre key nets
        lassign $cell_box($terminal($key)) x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
        lassign $nets drain gate source
        lappend channel_nets([expr {$index + 1}],lower) $drain $source
        lappend channel_nets($index,upper) $gate
    }
    set row_extent($index) [list $bottom $top]
    incr index
}

# capacitor lines, known before placement: {net} for each line into the top channel
set cap_line_nets {}
foreach {name top bottom} $single_caps {
    lappend cap_line_nets $top $bottom
}
foreach column $ca_columns {
    if {$column ne "-"} {
        lappend cap_line_nets {*}[dict get $ca_nets $column]
    }
}
foreach {key nets} $centre_nets {
    lappend cap_line_nets {*}$nets
}
lappend cap_line_nets VSS
lappend channel_nets($row_count,upper) {*}$cap_line_nets

# nets of one shield group run side by side with no shield between them; the cell's table says
# why each group may
if {![info exists shield_groups]} {
    set shield_groups {}
}
proc shield_group {net} {
    global shield_groups
    set index 0
    foreach group $shield_groups {
        if {[lsearch $group $net] >= 0} {
            return "group$index"
        }
        incr index
    }
    return $net
}

# shielded nets meet in the middle of each channel, where neighbours share one shield, so fewer
# shields lie beside the other nets and add to their load
for {set k 0} {$k <= $row_count} {incr k} {
    foreach half {lower upper} {
        set plain($half) {}
        set guarded($half) {}
        foreach net [lsort -unique $channel_nets($k,$half)] {
            if {[lsearch $shielded_nets $net] >= 0} {
                lappend guarded($half) [list [shield_group $net] $net]
            } else {
                lappend plain($half) $net
            }
        }
    }
    foreach half {lower upper} {
        set guarded($half) [lmap item [lsort -index 0 [lsort -index 1 $guarded($half)]] {lindex $item 1}]
    }
    set channel_nets($k,lower) [concat $plain(lower) $guarded(lower)]
    set channel_nets($k,upper) [concat $guarded(upper) $plain(upper)]
}

# trunks for every net that is in more than one half-channel, and for every port
set net_places [dict create]
for {set k 0} {$k <= $row_count} {incr k} {
    foreach half {lower upper} {
        foreach net $channel_nets($k,$half) {
            dict lappend net_places $net "$k,$half"
        }
    }
}
set trunk_nets {}
dict for {net places} $net_places {
    if {[llength $places] > 1 || [lsearch $ports $net] >= 0} {
        lappend trunk_nets $net
    }
}
set trunk_nets [lsort $trunk_nets]
foreach net $ports {
    if {![dict exists $net_places $net]} {
        error "port $net reaches no channel"
    }
}
set trunk_count [llength $trunk_nets]

# Y POSITIONS
proc shielded {net} {
    global shielded_nets
    return [expr {[lsearch $shielded_nets $net] >= 0}]
}

set y 0.0
set shield_tracks {}
for {set k 0} {$k <= $row_count} {incr k} {
    set y [expr {$y + $channel_margin}]
    set previous ""
    foreach half {lower upper} {
        foreach net $channel_nets($k,$half) {
            if {$previous ne "" && ([shielded $net] || [shielded $previous])
                    && [shield_group $net] ne [shield_group $previous]} {
                lappend shield_tracks [list $k [expr {$y - $track_pitch / 2.0}]]
            }
            set previous $net
            set track_y($k,$half,$net) $y
            set y [expr {$y + $track_pitch}]
        }
    }
    set y [expr {$y + $channel_margin - $track_pitch}]
    if {$k < $row_count} {
        lassign $row_extent($k) bottom top
        set row_y($k) [on_grid [expr {$y - $bottom}]]
        set y [expr {$row_y($k) + $top}]
    }
}
set top_channel_y $y

# DRAW ROWS
set index 0
foreach row $row_layout {
    lassign $row type units groups
    set yc $row_y($index)
    lassign $row_extent($index) bottom top
    foreach unit $units {
        if {[lindex $unit 0] eq "tap"} {
            lassign $unit kind x net
            set hw [expr {$tap_width / 2.0}]
            set hh [expr {$tap_height / 2.0}]
            if {$type eq "n"} {
                set diff psd
                set contact psc
            } else {
                set diff nsd
                set contact nsc
            }
            rect $diff [expr {$x - $hw}] [expr {$yc - $hh}] [expr {$x + $hw}] [expr {$yc + $hh}]
            rect $contact [expr {$x - $hw + 0.12}] [expr {$yc - $hh + 0.12}] [expr {$x + $hw - 0.12}] [expr {$yc + $hh - 0.12}]
            rect metal1 [expr {$x - $hw + 0.07}] [expr {$yc - $hh + 0.07}] [expr {$x + $hw - 0.07}] [expr {$yc + $hh - 0.07}]
            square via1 $x $yc $via_size
            lappend stubs [list $net $x [expr {$yc - 0.2}] up [expr {$index + 1}]]
            continue
        }
        lassign $unit kind centre key nets
        place $terminal($key) $centre $yc
        lassign $nets drain gate source
        foreach pin {D S} net [list $drain $source] {
            lassign $terminal($key,$pin) tx ty
            # widen the drain and source pads, which are under Metal1's minimum area on a small device
            rect metal1 [expr {$centre + $tx - 0.13}] [expr {$yc + $ty}] [expr {$centre + $tx + 0.13}] [expr {$yc + $ty + 0.4}]
            lappend stubs [list $net [expr {$centre + $tx}] [expr {$yc + $ty}] up [expr {$index + 1}]]
        }
        lassign $terminal($key,G) tx ty
        lappend stubs [list $gate [expr {$centre + $tx}] [expr {$yc + $ty}] down $index]
    }
    if {$type eq "p"} {
        foreach group $groups {
            lassign $group net x1 x2
            rect nwell [expr {$x1 - $well_margin}] [expr {$yc + $bottom - $well_margin}] \
                [expr {$x2 + $well_margin}] [expr {$yc + $top + $well_margin}]
        }
    }
    incr index
}

# CAPACITORS
# a unit's top plate reaches its lines through TopMetal1, a TopVia1 onto a Metal5 island in the
# gap beside the unit, and Via4; the island keeps the bottom plate's Metal5 free of the top net
set cap_lines {}
set cap $cap_name
set half_plate [expr {$plate / 2.0}]

proc top_drop {x y side net line_x} {
    # island and TopVia1 in the gap on one side (up or down) of a plate edge at y
    global cap_lines via_size topvia_size
    set sign [expr {$side eq "up" ? 1 : -1}]
    set near [expr {$y + $sign * 0.3}]
    set far [expr {$y + $sign * 2.5}]
    set via_centre [expr {$y + $sign * 0.61}]
    set x1 [expr {min($x, $line_x) - 0.4}]
    set x2 [expr {max($x, $line_x) + 0.4}]
    rect metal5 $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
    square via5 $x $via_centre $topvia_size
    set strap_end [expr {$via_centre + $sign * 0.63}]
    set strap_start [expr {$y - $sign * 1.5}]
    rect metal6 [expr {$x - 2.0}] [expr {min($strap_start, $strap_end)}] [expr {$x + 2.0}] [expr {max($strap_start, $strap_end)}]
    set via4_y [expr {$y + $sign * 1.9}]
    square via4 $line_x $via4_y $via_size
    lappend cap_lines [list $net $line_x $via4_y]
}

proc bottom_drop {x y net} {
    # Via4 in the bottom plate's margin below the MIM
    global cap_lines via_size topvia_size
    set via4_y [expr {$y + 0.3}]
    square via4 $x $via4_y $via_size
    lappend cap_lines [list $net $x $via4_y]
}

set array_columns [expr {[llength $ca_columns] + 2}]
set array_bottom [expr {$top_channel_y + 6.0}]
set array_x0 [expr {$half_plate + 1.2}]

# each centre column has wide gaps either side for its lanes; with uniform gaps every column
# has them, so every unit sees the same edges
set centre_indices {}
set column 1
foreach kind $ca_columns {
    if {$kind eq "-"} {
        lappend centre_indices $column
    }
    incr column
}
if {[llength $centre_indices] != [llength $centre_columns]} {
    error "[llength $centre_indices] centre places in the array for [llength $centre_columns] centre columns"
}
set centre_shift [expr {$centre_gap - ($cap_pitch_x - $plate)}]
for {set k 0} {$k < $array_columns - 1} {incr k} {
    set wide_gap($k) [expr {$uniform_gaps || [lsearch $centre_indices $k] >= 0 || [lsearch $centre_indices [expr {$k + 1}]] >= 0}]
}

proc unit_centre {column row} {
    global array_x0 array_bottom cap_pitch_x cap_pitch_y plate centre_shift wide_gap
    set x [expr {$array_x0 + $column * $cap_pitch_x}]
    for {set k 0} {$k < $column} {incr k} {
        if {$wide_gap($k)} {
            set x [expr {$x + $centre_shift}]
        }
    }
    return [list $x [expr {$array_bottom + $plate / 2.0 + $row * $cap_pitch_y}]]
}

# dummy ring, columns 0 and n+1, rows 0 and array_rows+1, all Metal5 joined and tied to VSS
set last_column [expr {$array_columns - 1}]
set last_row [expr {$array_rows + 1}]
for {set column 0} {$column <= $last_column} {incr column} {
    for {set row 0} {$row <= $last_row} {incr row} {
        if {$column != 0 && $column != $last_column && $row != 0 && $row != $last_row} {
            continue
        }
        lassign [unit_centre $column $row] xc yc
        place $cap $xc $yc
        # tie the top plate to the plate below it, on the side away from the array
        if {$row == $last_row} {
            set side up
        } elseif {$row == 0} {
            set side down
        } elseif {$column == 0} {
            set side left
        } else {
            set side right
        }
        switch $side {
            up    { rect metal5 [expr {$xc - 2.0}] [expr {$yc + $half_plate}] [expr {$xc + 2.0}] [expr {$yc + $half_plate + 2.2}]
                    square via5 $xc [expr {$yc + $half_plate + 1.3}] $topvia_size
                    rect metal6 [expr {$xc - 2.0}] [expr {$yc}] [expr {$xc + 2.0}] [expr {$yc + $half_plate + 2.0}] }
            down  { rect metal5 [expr {$xc - 2.0}] [expr {$yc - $half_plate - 2.2}] [expr {$xc + 2.0}] [expr {$yc - $half_plate}]
                    square via5 $xc [expr {$yc - $half_plate - 1.3}] $topvia_size
                    rect metal6 [expr {$xc - 2.0}] [expr {$yc - $half_plate - 2.0}] [expr {$xc + 2.0}] [expr {$yc}] }
            left  { rect metal5 [expr {$xc - $half_plate - 2.2}] [expr {$yc - 2.0}] [expr {$xc - $half_plate}] [expr {$yc + 2.0}]
                    square via5 [expr {$xc - $half_plate - 1.3}] $yc $topvia_size
                    rect metal6 [expr {$xc - $half_plate - 2.0}] [expr {$yc - 2.0}] [expr {$xc}] [expr {$yc + 2.0}] }
            right { rect metal5 [expr {$xc + $half_plate}] [expr {$yc - 2.0}] [expr {$xc + $half_plate + 2.2}] [expr {$yc + 2.0}]
                    square via5 [expr {$xc + $half_plate + 1.3}] $yc $topvia_size
                    rect metal6 [expr {$xc}] [expr {$yc - 2.0}] [expr {$xc + $half_plate + 2.0}] [expr {$yc + 2.0}] }
        }
    }
}
lassign [unit_centre 0 0] ring_x1 ring_y1
lassign [unit_centre $last_column $last_row] ring_x2 ring_y2
set h $half_plate
rect metal5 [expr {$ring_x1 - $h}] [expr {$ring_y1 - $h}] [expr {$ring_x2 + $h}] [expr {$ring_y1 + $h}]
rect metal5 [expr {$ring_x1 - $h}] [expr {$ring_y2 - $h}] [expr {$ring_x2 + $h}] [expr {$ring_y2 + $h}]
rect metal5 [expr {$ring_x1 - $h}] [expr {$ring_y1 - $h}] [expr {$ring_x1 + $h}] [expr {$ring_y2 + $h}]
rect metal5 [expr {$ring_x2 - $h}] [expr {$ring_y1 - $h}] [expr {$ring_x2 + $h}] [expr {$ring_y2 + $h}]
bottom_drop [expr {$ring_x1 + 0.0}] [expr {$ring_y1 - $h}] VSS

# CA columns: Metal5 joined down the column, a TopMetal1 strap over the top plates
set column 1
foreach kind $ca_columns {
    if {$kind eq "-"} {
        incr column
        continue
    }
    lassign [dict get $ca_nets $kind] top_net bottom_net
    for {set row 1} {$row <= $array_rows} {incr row} {
        lassign [unit_centre $column $row] xc yc
        place $cap $xc $yc
    }
    lassign [unit_centre $column 1] xc y_first
    lassign [unit_centre $column $array_rows] xc y_last
    rect metal5 [expr {$xc - $h}] [expr {$y_first - $h}] [expr {$xc + $h}] [expr {$y_last + $h}]
    rect metal6 [expr {$xc - 2.0}] [expr {$y_first}] [expr {$xc + 2.0}] [expr {$y_last}]
    top_drop $xc [expr {$y_first - $h}] down $top_net [expr {$xc - 2.6}]
    bottom_drop [expr {$xc + 2.6}] [expr {$y_first - $h}] $bottom_net
    incr column
}

# centre columns: one Metal4 lane a net in the gaps beside each, top plates on the left and
# bottom plates on the right, with a VSS lane between lanes of different shield groups, because
# such a lane beside another plate's lane adds to that capacitor or couples the two sides. Every
# net lane runs to the column's top, so the two sides of a pair carry lanes of one length.
set top_lane_nets {}
set bottom_lane_nets {}
foreach {key nets} $centre_nets {
    lassign $nets top_net bottom_net
    if {$key eq "DUMMY"} {
        continue
    }
    lappend top_lane_nets $top_net
    lappend bottom_lane_nets $bottom_net
}
# the comb keeps its width whatever its lane count, so fewer lanes stand farther apart
proc lane_list {nets} {
    global shield_groups
    set ordered $nets
    if {[llength $shield_groups] > 0} {
        set ordered [lmap item [lsort -index 0 [lmap net $nets {list [shield_group $net] $net}]] {lindex $item 1}]
    }
    set lanes {VSS}
    set previous ""
    foreach net $ordered {
        if {$previous ne "" && [shield_group $net] ne [shield_group $previous]} {
            lappend lanes VSS
        }
        lappend lanes $net
        set previous $net
    }
    lappend lanes VSS
    return $lanes
}
set side_lanes [list [lane_list $top_lane_nets] [lane_list $bottom_lane_nets]]
set lane_count [llength [lindex $side_lanes 0]]
if {[llength [lindex $side_lanes 1]] != $lane_count} {
    error "top and bottom lanes make combs of [llength [lindex $side_lanes 0]] and [llength [lindex $side_lanes 1]]"
}
set comb_span [expr {2 * [llength $top_lane_nets] * $lane_pitch}]
lassign [unit_centre 1 $array_rows] x_any y_last
set lane_top [expr {$y_last + $h}]
set lane_end [expr {$lane_top + 1.9}]

proc comb {gap_centre} {
    global lane_count comb_span
    set xs {}
    for {set k 0} {$k < $lane_count} {incr k} {
        lappend xs [expr {$gap_centre + ($k / ($lane_count - 1.0) - 0.5) * $comb_span}]
    }
    return $xs
}

foreach centre_index $centre_indices keys $centre_columns {
    if {[llength $keys] != $array_rows} {
        error "centre column $centre_index holds [llength $keys] units for $array_rows rows"
    }
    lassign [unit_centre $centre_index 1] centre_x y_first
    set shield_lanes {}
    array unset lane_x
    foreach side {-1 1} lanes $side_lanes {
        set gap_centre [expr {$centre_x + $side * ($h + $centre_gap / 2.0)}]
        foreach x [comb $gap_centre] net $lanes {
            if {$net eq "VSS"} {
                lappend shield_lanes $x
            } else {
                set lane_x($net) $x
                lappend cap_lines [list $net $x $lane_end]
            }
        }
        set comb_done([on_grid $gap_centre]) 1
    }
    set lane_x(VSS) [lindex $shield_lanes end]
    foreach x $shield_lanes {
        lappend cap_lines [list VSS $x $lane_end]
    }
    set row 1
    foreach key $keys {
        lassign [dict get $centre_nets $key] top_net bottom_net
        lassign [unit_centre $centre_index $row] xc yc
        place $cap $xc $yc
        if {$key eq "DUMMY"} {
            set top_lane [lindex $shield_lanes 0]
        } else {
            set top_lane $lane_x($top_net)
        }
        top_drop $xc [expr {$yc + $h}] up $top_net $top_lane
        # Metal5 tab from the plate's lower margin across to its lane
        set yb [expr {$yc - $h}]
        rect metal5 [expr {$xc + $h - 0.1}] $yb [expr {$lane_x($bottom_net) + 0.3}] [expr {$yb + 0.5}]
        set via4_y [expr {$yb + 0.25}]
        square via4 $lane_x($bottom_net) $via4_y $via_size
        lappend cap_lines [list $bottom_net $lane_x($bottom_net) $via4_y]
        incr row
    }
}

# every other wide gap holds a comb of VSS lanes tied to the dummy ring at both ends
for {set k 0} {$k < $array_columns - 1} {incr k} {
    if {!$wide_gap($k)} {
        continue
    }
    lassign [unit_centre $k 0] x_left ring_bottom
    lassign [unit_centre [expr {$k + 1}] $last_row] x_right ring_top
    set gap_centre [expr {($x_left + $x_right) / 2.0}]
    if {[info exists comb_done([on_grid $gap_centre])]} {
        continue
    }
    foreach x [comb $gap_centre] {
        rect metal4 [expr {$x - $lane_width / 2.0}] [expr {$ring_bottom - 0.3}] [expr {$x + $lane_width / 2.0}] [expr {$ring_top + 0.3}]
        square via4 $x $ring_bottom $via_size
        square via4 $x $ring_top $via_size
    }
}

# single capacitors right of the device rows, below the top channel, three to a row, each
# under an array gap that no lane comes down through, so that their lines go up clear of the
# array's
set row_right 0.0
foreach row $row_layout {
    foreach unit [lindex $row 1] {
        set row_right [expr {max($row_right, [lindex $unit 1])}]
    }
}
set windows {}
for {set k [expr {$last_column - 1}]} {$k >= 1} {incr k -1} {
    set left_kind [lindex $ca_columns [expr {$k - 1}]]
    set right_kind [expr {$k + 1 == $last_column ? "ring" : [lindex $ca_columns $k]}]
    if {$left_kind eq "-" || $right_kind eq "-"} {
        continue
    }
    lassign [unit_centre $k 0] x_left
    lassign [unit_centre [expr {$k + 1}] 0] x_right
    set x [expr {($x_left + $x_right) / 2.0}]
    if {$x - $h < $row_right + 6.0} {
        break
    }
    set windows [linsert $windows 0 $x]
}
set single_count [expr {[llength $single_caps] / 3}]
set per_row [expr {min(3, $single_count)}]
if {[llength $windows] < $per_row} {
    error "room under the array for [llength $windows] of $per_row single capacitors a row"
}
set windows [lrange $windows end-[expr {$per_row - 1}] end]
set index 0
foreach {name top_net bottom_net} $single_caps {
    set single_x [lindex $windows [expr {$index % $per_row}]]
    set single_y [expr {4.0 + $h + ($index / $per_row) * $cap_pitch_y}]
    # the upper row's lines run beside the lower row's, which pass under it
    set offset [expr {$index / $per_row == 0 ? 2.6 : 1.6}]
    place $cap $single_x $single_y
    top_drop $single_x [expr {$single_y - $h}] down $top_net [expr {$single_x - $offset}]
    bottom_drop [expr {$single_x + $offset}] [expr {$single_y - $h}] $bottom_net
    incr index
}
set free_right [expr {[lindex $windows 0] - $h - 2.0}]

# Metal4 lines: every lane and drop runs to its track in the top channel, and the lines of
# one net in the centre column become one lane
set top_channel $row_count
set lines [dict create]
foreach line $cap_lines {
    lassign $line net x y
    set key "$net/[on_grid $x]"
    if {[dict exists $lines $key]} {
        set y [expr {max($y, [dict get $lines $key])}]
    }
    dict set lines $key $y
}
dict for {key y} $lines {
    lassign [split $key /] net x
    set ty $track_y($top_channel,upper,$net)
    rect metal4 [expr {$x - $lane_width / 2.0}] [expr {min($ty, $y) - 0.15}] [expr {$x + $lane_width / 2.0}] [expr {max($ty, $y) + 0.15}]
    square via3 $x $ty $via_size
    lappend stubs [list $net $x $ty line $top_channel]
}

# STUBS, TRACKS AND TRUNKS
set track_span [dict create]
foreach stub $stubs {
    lassign $stub net x y direction channel
    if {$direction eq "up"} {
        set half lower
    } else {
        set half upper
    }
    set ty $track_y($channel,$half,$net)
    set key "$channel,$half,$net"
    if {$direction ne "line"} {
        set hw [expr {$stub_width / 2.0}]
        if {$direction eq "up"} {
            rect metal2 [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$ty + 0.15}]
        } else {
            rect metal2 [expr {$x - $hw}] [expr {$ty - 0.15}] [expr {$x + $hw}] $y
        }
        square via2 $x $ty $via_size
    }
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] x1 x2
        dict set track_span $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}
# each trunk stands just left of its net's leftmost stub, a pitch from the next trunk and, if
# it reaches the top channel, clear of the capacitor lines that come down into it
set line_xs {}
dict for {key y} $lines {
    lappend line_xs [lindex [split $key /] 1]
}
set wanted {}
foreach net $trunk_nets {
    set x_min 1e9
    foreach stub $stubs {
        if {[lindex $stub 0] eq $net} {
            set x_min [expr {min($x_min, [lindex $stub 1])}]
        }
    }
    lappend wanted [list $net [expr {$x_min - 0.6}]]
}
set last -1e9
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net x
    set x [expr {max($x, $last + $trunk_pitch)}]
    # only a trunk that climbs into the top channel can meet a capacitor line
    set moved [expr {[lsearch -glob [dict get $net_places $net] "$row_count,*"] >= 0}]
    while {$moved} {
        set moved 0
        foreach line_x $line_xs {
            # a hair under the pitch, because x = line_x + pitch can come back a rounding short of it
            if {abs($x - $line_x) < $trunk_pitch - 1e-6} {
                set x [expr {$line_x + $trunk_pitch}]
                set moved 1
            }
        }
    }
    set trunk_x($net) [on_grid $x]
    set last $trunk_x($net)
}

set trunk_span [dict create]
set channel_extent [dict create]
set track_extent [dict create]
set track_ends [dict create]
dict for {key span} $track_span {
    lassign [split $key ,] channel half net
    lassign $span x1 x2
    set ty $track_y($channel,$half,$net)
    if {[info exists trunk_x($net)]} {
        set x1 [expr {min($x1, $trunk_x($net))}]
        set x2 [expr {max($x2, $trunk_x($net))}]
        square via3 $trunk_x($net) $ty $via_size
        if {[dict exists $trunk_span $net]} {
            lassign [dict get $trunk_span $net] y1 y2
            dict set trunk_span $net [list [expr {min($y1, $ty)}] [expr {max($y2, $ty)}]]
        } else {
            dict set trunk_span $net [list $ty $ty]
        }
    }
    if {$net eq "VSS"} {
        dict set track_extent $key [list $ty $x1 $x2]
    }
    if {[dict exists $channel_extent $channel]} {
        lassign [dict get $channel_extent $channel] left right
        dict set channel_extent $channel [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
    } else {
        dict set channel_extent $channel [list $x1 $x2]
    }
    dict set track_ends $key [list $x1 $x2]
}

# balance: the lighter net of a pair gets its tracks lengthened inside their channels, right
# first and then left, by the length that the data script gives from the extracted loads
if {![info exists balance]} {
    set balance {}
}
dict for {net length} $balance {
    set left_over $length
    foreach key [lsort [dict keys $track_ends "*,$net"]] {
        if {$left_over <= 0} {
            break
        }
        lassign [split $key ,] channel
        lassign [dict get $track_ends $key] x1 x2
        lassign [dict get $channel_extent $channel] left right
        set grow [expr {min($left_over, $right - $x2)}]
        set x2 [expr {$x2 + $grow}]
        set left_over [expr {$left_over - $grow}]
        set grow [expr {min($left_over, $x1 - $left)}]
        set x1 [expr {$x1 - $grow}]
        set left_over [expr {$left_over - $grow}]
        dict set track_ends $key [list $x1 $x2]
    }
    # what the channels can't hold goes on past their right ends, short of the single capacitors
    foreach key [lsort [dict keys $track_ends "*,$net"]] {
        if {$left_over <= 0.01} {
            break
        }
        lassign [dict get $track_ends $key] x1 x2
        set grow [expr {min($left_over, $free_right - $x2)}]
        if {$grow > 0} {
            dict set track_ends $key [list $x1 [expr {$x2 + $grow}]]
            set left_over [expr {$left_over - $grow}]
        }
    }
    if {$left_over > 0.01} {
        error "balance of $net: [format %.1f $left_over] um find no room beside its tracks"
    }
}

set hw [expr {$track_width / 2.0}]
dict for {key ends} $track_ends {
    lassign [split $key ,] channel half net
    lassign $ends x1 x2
    set ty $track_y($channel,$half,$net)
    rect metal3 [expr {$x1 - 0.2}] [expr {$ty - $hw}] [expr {$x2 + 0.2}] [expr {$ty + $hw}]
}

# shield tracks span their channel and reach the VSS trunk
set vss_x $trunk_x(VSS)
set hw [expr {$shield_width / 2.0}]
foreach shield $shield_tracks {
    lassign $shield channel y
    lassign [dict get $channel_extent $channel] left right
    set left [expr {min($left, $vss_x)}]
    set right [expr {max($right, $vss_x)}]
    rect metal3 [expr {$left - 0.2}] [expr {$y - $hw}] [expr {$right + 0.2}] [expr {$y + $hw}]
    square via3 $vss_x $y $via_size
    dict set track_extent "shield,$channel,$y" [list $y $left $right]
    lassign [dict get $trunk_span VSS] y1 y2
    dict set trunk_span VSS [list [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
}

dict for {net span} $trunk_span {
    lassign $span y1 y2
    set x $trunk_x($net)
    set hw [expr {$trunk_width / 2.0}]
    rect metal4 [expr {$x - $hw}] [expr {$y1 - 0.3}] [expr {$x + $hw}] [expr {$y2 + 0.3}]
}

# shield trunks either side of a shielded trunk, tied to every VSS track they cross
set hw [expr {$shield_width / 2.0}]
foreach net $trunk_nets {
    if {![shielded $net]} {
        continue
    }
    lassign [dict get $trunk_span $net] y1 y2
    foreach side {-1 1} {
        set x [expr {$trunk_x($net) + $side * $trunk_pitch / 2.0}]
        rect metal4 [expr {$x - $hw}] [expr {$y1 - 0.3}] [expr {$x + $hw}] [expr {$y2 + 0.3}]
        dict for {key extent} $track_extent {
            lassign $extent y left right
            if {$y > $y1 - 0.3 && $y < $y2 + 0.3 && $x > $left && $x < $right} {
                square via3 $x $y $via_size
            }
        }
    }
}

# PORT LABELS
foreach net $ports {
    lassign [dict get $trunk_span $net] y1 y2
    set x $trunk_x($net)
    box [on_grid [expr {$x - 0.1}]]um [on_grid $y1]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y1 + 0.2}]]um
    label $net c metal4
    port make
}

# OUTPUT
set out [write_layout $cell_name]
if {[feedback count] > 0} {
    feedback save $out/$cell_name.feedback
}
puts "$cell_name: [llength $stubs] stubs, $trunk_count trunks, [llength [dict keys $lines]] capacitor lines"
