# The top's wiring cell extracted alone, capacitance only, for the benches that break its nets
crashbackups stop
drc off
gds read $env(TOP_GDS)
load zarbiq_wiring
select top cell
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o zarbiq_wiring.spice
quit -noprompt
