# GEOMETRY
set grid 0.005
set unit_gap 0.6
set block_gap 3.0
set well_margin 0.4
set tap_size 1.0
set stub_width 0.28
set track_width 0.3
set track_pitch 1.0
set trunk_width 0.3
set via_size 0.2
set topvia_size 0.62
set channel_margin 1.2
set top_margin 2.0
set link_pitch 1.0
# the kit's 0.22 um leaves a small device's gate contact too close to its drain and source pads
set gate_to_polycont 0.45

set cell_name bias
source layout/geometry.tcl

# DEVICE TABLE
# name type w l drain gate source; w in um is the whole device, split evenly over its places
# in the rows below; bulk is VSS for n and VDD for p
set device_table {
    M1   p 4    2    VBP      VBP    VDD
    M2   p 4    2    VCMB     VBP    VDD
    M3   n 3    4    VCMB     VCMB   VSS
    M4   n 12   4    VBP      VCMB   deg
    M5   p 0.55 2    VBPC     VBPC   VDD
    M6   n 2.52 4    VBPC     VCMB   VSS
    M7   p 4    2    VBNC     VBP    VDD
    M8   n 1    4    VBNC     VBNC   VSS
    M9   p 4    2    VICM     VBP    VDD
    M10  n 0.5  1    VBP      start  VCMB
    M11  p 0.15 100  start_x  VBNC   VBPC
    M12  p 0.3  0.5  start    enb    start_x
    M13  n 0.3  1    start    VCMB   VSS
    M14  n 0.3  0.5  start    enb    VSS
    M15  p 0.3  0.13 enb      EN     VDD
    M16  n 0.15 0.13 enb      EN     VSS
    M17  p 0.3  0.5  VBP      EN     VDD
    M18  p 0.3  0.5  VBPC     EN     VDD
    M19  n 0.3  0.5  VCMB     enb    VSS
    M20  n 0.3  0.5  VBNC     enb    VSS
    M21  n 0.15 1    VICM     enb    VSS
}

# ROWS
# above the resistor row, bottom to top; D:NAME is a dummy shaped like NAME with every terminal
# on the row's supply, T a substrate or NWell tie
set rows {
    {n {T D:M4 M4 M4 M3 M4 M4 D:M4 T M6 M8 M10 M13 T M14 M16 M19 M20 M21 T}}
    {p {T D:M1 M1 M2 M7 M9 M9 M7 M2 M1 D:M1 T M5 M12 M15 M17 M18 T}}
    {p {T M11 T}}
}
# NWell ties above a long device, x from its centre, so that its P+ lies within 20 um of one (LU.a)
set ties_above {M11 {-30 0 30}}

# RESISTORS
# segments left to right, each block one kit cell of equal segments; A is R1, B is R2, C is R3
# and D a dummy with both ends on VSS. Each resistor's segments are joined in series, its
# first segment's lower end and its last segment's free end being the terminals below.
set core_length 25
set core_segments {D B A B B A B A B B A B B A B B A B A B B A B A B B A B B A B A B B A B B A B B A B A B B A B D}
set high_length 25.4
set high_segments {D C C C C C D}
set resistor_ends {A {deg VSS} B {icm_x VICM} C {icm_x VSS}}

# C1, 30 x 30 um: PLUS on VICM, MINUS on VSS
set cap_size 30

# TRUNKS
# x of each trunk in the corridor left of the rows; the ports' trunks run on up to the cell's
# top edge as its pins
set trunks {VSS 1.0 VDD 3.5 EN 5.5 VBP 7.0 VBPC 8.5 VBNC 10.0 VCMB 11.5 VICM 13.0
            deg 14.5 start 15.5 start_x 16.5 enb 17.5}
set ports {VDD VSS EN VBP VBPC VBNC VCMB VICM}
set wide_ports {VDD 2.0 VSS 2.0}
set rows_left 19.5

# DEVICE CELLS
units microns
snap internal
load $cell_name
snap internal

proc resistor_cell {type length count} {
    global cell_box head cell_name
    set name [magic::gencell_makecell sg13g2::$type w 0.5 l $length nx $count guard 0 bar 0]
    load $name
    select top cell
    set cell_box($name) [box values]
    for {set k 0} {$k < $count} {incr k} {
        foreach label [list R1_$k R2_$k] end {top bottom} {
            findlabel $label
            lassign [box values] x1 y1 x2 y2
            set head($name,$k,$end) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    load $cell_name
    return $name
}

set core_cell [resistor_cell rppd $core_length [llength $core_segments]]
set high_cell [resistor_cell rhigh $high_length [llength $high_segments]]
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_size l $cap_size]
load $cap_cell
select top cell
set cell_box($cap_cell) [box values]
load $cell_name
box 0 0 0 0
select clear

foreach {name type w l drain gate source} $device_table {
    set device($name) [list $type $w $l $drain $gate $source]
}
set use_count [dict create]
foreach row $rows {
    foreach entry [lindex $row 1] {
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

# places of each resistor's segments in its block, left to right
proc segment_places {segments} {
    set places [dict create]
    set k 0
    foreach kind $segments {
        dict lappend places $kind $k
        incr k
    }
    return $places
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

# ROW CONTENTS
# stubs: {net x dy direction}, dy from the row's centre line; up stubs go to the channel above
# the row, down stubs to the channel below
set row_units {}
set row_stubs {}
set row_extent {}

# resistor row: the two resistor blocks, then C1
set units {}
set stubs {}
set x $rows_left
foreach cell [list $core_cell $high_cell] segments [list $core_segments $high_segments] {
    lassign $cell_box($cell) x1 y1 x2 y2
    set centre [expr {$x - $x1}]
    lappend units [list resistor $centre $cell $segments]
    dict for {kind places} [segment_places $segments] {
        if {$kind eq "D"} {
            foreach k $places {
                foreach end {top bottom} direction {up down} {
                    lassign $head($cell,$k,$end) hx hy
                    lappend stubs [list VSS [expr {$centre + $hx}] $hy $direction]
                }
            }
            continue
        }
        lassign [dict get $resistor_ends $kind] first last
        set count [llength $places]
        lassign $head($cell,[lindex $places 0],bottom) hx hy
        lappend stubs [list $first [expr {$centre + $hx}] $hy down]
        set last_end [expr {$count % 2 ? "top" : "bottom"}]
        lassign $head($cell,[lindex $places end],$last_end) hx hy
        lappend stubs [list $last [expr {$centre + $hx}] $hy [expr {$count % 2 ? "up" : "down"}]]
    }
    set x [expr {$centre + $x2 + $block_gap}]
}
lassign $cell_box($cap_cell) x1 y1 x2 y2
set cap_x [expr {$x - $x1}]
set plate_top $y2
lappend units [list cap $cap_x]
# the bottom plate's margin takes a Via4 for VSS, an island above the plate a TopVia1 for VICM
lappend stubs [list VSS [expr {$cap_x + $x2 - 3.0}] [expr {$plate_top - 0.3}] line]
lappend stubs [list VICM [expr {$cap_x - 2.6}] [expr {$plate_top + 1.9}] line]
set link_reach [expr {2 * $link_pitch + 0.5}]
set top [expr {max($plate_top + 2.5, [lindex $cell_box($core_cell) 3] + $link_reach)}]
set bottom [expr {min($y1, [lindex $cell_box($core_cell) 1] - $link_reach)}]
lappend row_units $units
lappend row_stubs $stubs
lappend row_extent [list $bottom $top]

# transistor rows
foreach row $rows {
    lassign $row type entries
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    set x $rows_left
    set units {}
    set stubs {}
    set top [expr {$tap_size / 2.0}]
    set bottom [expr {-$tap_size / 2.0}]
    foreach entry $entries {
        if {$entry eq "T"} {
            set centre [expr {$x + $tap_size / 2.0}]
            lappend units [list tap $centre $supply 0]
            lappend stubs [list $supply $centre -0.2 up]
            set x [expr {$x + $tap_size + $unit_gap}]
            continue
        }
        if {[string match D:* $entry]} {
            set key [device_cell {*}[unit_shape [string range $entry 2 end]]]
            set nets [list $supply $supply $supply]
        } else {
            set key [device_cell {*}[unit_shape $entry]]
            lassign $device($entry) dtype w l drain gate source
            if {$dtype ne $type} {
                error "$entry is not a ${type}mos"
            }
            set nets [list $drain $gate $source]
        }
        lassign $cell_box($terminal($key)) x1 y1 x2 y2
        set centre [expr {$x - $x1}]
        lappend units [list mos $centre $key]
        foreach pin {D G S} net $nets direction {up down up} {
            lassign $terminal($key,$pin) tx ty
            lappend stubs [list $net [expr {$centre + $tx}] $ty $direction]
        }
        set top [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
        if {[dict exists $ties_above $entry]} {
            set dy [expr {$y2 + $unit_gap + $tap_size / 2.0}]
            foreach dx [dict get $ties_above $entry] {
                lappend units [list tap [expr {$centre + $dx}] $supply $dy]
                lappend stubs [list $supply [expr {$centre + $dx}] [expr {$dy - 0.2}] up]
            }
            set top [expr {max($top, $dy + $tap_size / 2.0)}]
        }
        set x [expr {$centre + $x2 + $unit_gap}]
    }
    lappend row_units $units
    lappend row_stubs $stubs
    lappend row_extent [list $bottom $top]
}
set row_count [llength $row_units]

# CHANNELS
# channel k lies below row k; its lower tracks take what row k-1 brings up, its upper tracks
# what row k brings down
for {set k 0} {$k <= $row_count} {incr k} {
    set channel_nets($k,lower) {}
    set channel_nets($k,upper) {}
}
for {set k 0} {$k < $row_count} {incr k} {
    foreach stub [lindex $row_stubs $k] {
        lassign $stub net x dy direction
        if {$direction eq "down"} {
            lappend channel_nets($k,upper) $net
        } else {
            lappend channel_nets([expr {$k + 1}],lower) $net
        }
    }
}
set net_places [dict create]
for {set k 0} {$k <= $row_count} {incr k} {
    foreach half {lower upper} {
        set channel_nets($k,$half) [lsort -unique $channel_nets($k,$half)]
        foreach net $channel_nets($k,$half) {
            dict lappend net_places $net "$k,$half"
        }
    }
}
dict for {net places} $net_places {
    if {[llength $places] > 1 && ![dict exists $trunks $net]} {
        error "net $net reaches [join $places { and }] and has no trunk"
    }
}

# Y POSITIONS
set y 0.0
for {set k 0} {$k <= $row_count} {incr k} {
    set y [expr {$y + $channel_margin}]
    foreach half {lower upper} {
        foreach net $channel_nets($k,$half) {
            set track_y($k,$half,$net) $y
            set y [expr {$y + $track_pitch}]
        }
    }
    set y [expr {$y - $track_pitch + $channel_margin}]
    if {$k < $row_count} {
        lassign [lindex $row_extent $k] bottom top
        set row_y($k) [on_grid [expr {$y - $bottom}]]
        set y [expr {$row_y($k) + $top}]
    }
}
set cell_top [on_grid [expr {$y - $channel_margin + $top_margin}]]

# SERIES LINKS
# Each resistor's segments are joined in turn, top and bottom alternately, by Metal3 links in
# rows beyond the heads, one row a resistor, so that links of the two core resistors cross
# without meeting.
set link_level {A 1 B 2 C 1}
proc draw_links {cell centre yc segments} {
    global head link_level link_pitch stub_width via_size track_width
    dict for {kind places} [segment_places $segments] {
        if {$kind eq "D"} {
            continue
        }
        set level [dict get $link_level $kind]
        for {set j 0} {$j < [llength $places] - 1} {incr j} {
            set end [expr {$j % 2 ? "bottom" : "top"}]
            set sign [expr {$j % 2 ? -1 : 1}]
            set xs {}
            foreach k [lrange $places $j [expr {$j + 1}]] {
                lassign $head($cell,$k,$end) hx hy
                set x [expr {$centre + $hx}]
                set y [expr {$yc + $hy}]
                set link_y [expr {$y + $sign * ($level * $link_pitch + 0.2)}]
                rect metal2 [expr {$x - $stub_width / 2.0}] [expr {min($y, $link_y) - 0.15}] \
                    [expr {$x + $stub_width / 2.0}] [expr {max($y, $link_y) + 0.15}]
                square via2 $x $link_y $via_size
                lappend xs $x
            }
            rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$link_y - $track_width / 2.0}] \
                [expr {[lindex $xs 1] + 0.2}] [expr {$link_y + $track_width / 2.0}]
        }
    }
}

# DRAW ROWS
for {set k 0} {$k < $row_count} {incr k} {
    set yc $row_y($k)
    lassign [lindex $row_extent $k] bottom top
    foreach unit [lindex $row_units $k] {
        switch [lindex $unit 0] {
            mos {
                lassign $unit kind centre key
                place $terminal($key) $centre $yc
                foreach pin {D S} {
                    lassign $terminal($key,$pin) tx ty
                    # widen the drain and source pads, which are under Metal1's minimum area on a small device
                    rect metal1 [expr {$centre + $tx - 0.13}] [expr {$yc + $ty}] [expr {$centre + $tx + 0.13}] [expr {$yc + $ty + 0.4}]
                }
            }
            tap {
                lassign $unit kind x net dy
                set half [expr {$tap_size / 2.0}]
                set ty [expr {$yc + $dy}]
                if {$net eq "VSS"} {
                    lassign {psd psc} diffusion contact
                } else {
                    lassign {nsd nsc} diffusion contact
                }
                rect $diffusion [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] [expr {$ty + $half}]
                rect $contact [expr {$x - $half + 0.12}] [expr {$ty - $half + 0.12}] [expr {$x + $half - 0.12}] [expr {$ty + $half - 0.12}]
                rect metal1 [expr {$x - $half + 0.07}] [expr {$ty - $half + 0.07}] [expr {$x + $half - 0.07}] [expr {$ty + $half - 0.07}]
                square via1 $x $ty $via_size
            }
            resistor {
                lassign $unit kind centre cell segments
                place $cell $centre $yc
                draw_links $cell $centre $yc $segments
            }
            cap {
                lassign $unit kind x
                place $cap_cell $x $yc
                # TopMetal1 from the top plate over the plate's edge to a TopVia1 on a Metal5 island
                set edge [expr {$yc + $plate_top}]
                rect metal5 [expr {$x - 3.0}] [expr {$edge + 0.3}] [expr {$x - 2.2}] [expr {$edge + 2.5}]
                square via5 [expr {$x - 2.6}] [expr {$edge + 0.61}] $topvia_size
                rect metal6 [expr {$x - 4.6}] [expr {$edge - 1.5}] [expr {$x - 0.6}] [expr {$edge + 1.24}]
                square via4 [expr {$x - 2.6}] [expr {$edge + 1.9}] $via_size
                square via4 [expr {$x + [lindex $cell_box($cap_cell) 2] - 3.0}] [expr {$edge - 0.3}] $via_size
            }
        }
    }
    if {[lindex [lindex $rows [expr {$k - 1}]] 0] eq "p"} {
        set last [lindex [lindex $row_units $k] end]
        rect nwell [expr {$rows_left - $well_margin}] [expr {$yc + $bottom - $well_margin}] \
            [expr {[lindex $last 1] + $tap_size / 2.0 + $well_margin}] [expr {$yc + $top + $well_margin}]
    }
}

# STUBS AND TRACKS
# Metal2 stubs to Metal3 tracks; C1's lines are Metal4
set track_span [dict create]
for {set k 0} {$k < $row_count} {incr k} {
    foreach stub [lindex $row_stubs $k] {
        lassign $stub net x dy direction
        set y [expr {$row_y($k) + $dy}]
        if {$direction eq "down"} {
            set key "$k,upper,$net"
        } else {
            set key "[expr {$k + 1}],lower,$net"
        }
        set ty $track_y($key)
        if {$direction eq "line"} {
            rect metal4 [expr {$x - $trunk_width / 2.0}] [expr {min($y, $ty) - 0.15}] \
                [expr {$x + $trunk_width / 2.0}] [expr {max($y, $ty) + 0.15}]
            square via3 $x $ty $via_size
        } else {
            rect metal2 [expr {$x - $stub_width / 2.0}] [expr {min($y, $ty) - 0.15}] \
                [expr {$x + $stub_width / 2.0}] [expr {max($y, $ty) + 0.15}]
            square via2 $x $ty $via_size
        }
        if {[dict exists $track_span $key]} {
            lassign [dict get $track_span $key] x1 x2
            dict set track_span $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set track_span $key [list $x $x]
        }
    }
}

# TRUNKS
# a trunk joins every track of its net and starts each of them; a port's trunk runs on to the
# top edge, where its upper end is the pin
set trunk_span [dict create]
dict for {key span} $track_span {
    lassign [split $key ,] channel half net
    lassign $span x1 x2
    set ty $track_y($key)
    if {[dict exists $trunks $net]} {
        set tx [dict get $trunks $net]
        set x1 [expr {min($x1, $tx)}]
        square via3 $tx $ty $via_size
        if {[dict exists $trunk_span $net]} {
            lassign [dict get $trunk_span $net] y1 y2
            dict set trunk_span $net [list [expr {min($y1, $ty)}] [expr {max($y2, $ty)}]]
        } else {
            dict set trunk_span $net [list $ty $ty]
        }
    }
    rect metal3 [expr {$x1 - 0.2}] [expr {$ty - $track_width / 2.0}] [expr {$x2 + 0.2}] [expr {$ty + $track_width / 2.0}]
}
foreach net $ports {
    if {![dict exists $trunk_span $net]} {
        error "port $net reaches no track"
    }
}
dict for {net span} $trunk_span {
    lassign $span y1 y2
    set tx [dict get $trunks $net]
    set hw [expr {$trunk_width / 2.0}]
    if {[dict exists $wide_ports $net]} {
        set hw [expr {[dict get $wide_ports $net] / 2.0}]
    }
    if {[lsearch $ports $net] >= 0} {
        set y2 $cell_top
    } else {
        set y2 [expr {$y2 + 0.3}]
    }
    rect metal4 [expr {$tx - $hw}] [expr {$y1 - 0.3}] [expr {$tx + $hw}] $y2
}

# PORT LABELS
foreach net $ports {
    set tx [dict get $trunks $net]
    box [on_grid [expr {$tx - 0.1}]]um [on_grid [expr {$cell_top - 0.2}]]um [on_grid [expr {$tx + 0.1}]]um [on_grid $cell_top]um
    label $net c metal4
    port make
}

# OUTPUT
set out [write_layout $cell_name]
select top cell
puts "$cell_name: [box values]"
