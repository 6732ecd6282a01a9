# GEOMETRY HELPERS
# shared by the drawn cells; cell_name names the cell being drawn
proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    global cell_box
    lassign $cell_box($cell) x1 y1 x2 y2
    box [on_grid [expr {$x + $x1}]]um [on_grid [expr {$y + $y1}]]um [on_grid [expr {$x + $x1}]]um [on_grid [expr {$y + $y1}]]um
    getcell $cell
}

proc device_cell {type w l} {
    global cell_box terminal gate_to_polycont cell_name
    set key "$type/$w/$l"
    if {[info exists terminal($key)]} {
        return $key
    }
    set name [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $w l $l nf 1 topc 0 botc 1 \
        gate_to_polycont $gate_to_polycont]
    load $name
    select top cell
    set cell_box($name) [box values]
    foreach pin {D S G} {
        findlabel $pin
        lassign [box values] x1 y1 x2 y2
        set terminal($key,$pin) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set terminal($key) $name
    load $cell_name
    return $key
}

# the cell's GDS into build/layout, or into $LAYOUT_OUT where set; returns that folder
proc write_layout {cell} {
    global env
    select clear
    set out build/layout
    if {[info exists env(LAYOUT_OUT)]} {
        set out $env(LAYOUT_OUT)
    }
    file mkdir $out
    gds write $out/$cell.gds
    return $out
}
