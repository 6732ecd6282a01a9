# The top's wiring cell and the two integrators, each extracted alone, capacitance only, for the
# benches that break the top's nets or stand in for its switch banks
crashbackups stop
drc off
gds read $env(TOP_GDS)
foreach cell {zarbiq_wiring integ1 integ2} {
    load $cell
    select top cell
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
}
quit -noprompt
