if {[catch {source layout/$env(LAYOUT_CELL).tcl} message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
