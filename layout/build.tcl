if {[catch {source layout/integ1.tcl} message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
