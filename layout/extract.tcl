drc off
crashbackups stop
gds read $env(LAYOUT_GDS)
load sense_pair
select top cell

# Flatten first, so that Magic does not split junction areas between the levels.
flatten sense_pair_flat
load sense_pair_flat

# CAPACITANCE ONLY
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $env(LAYOUT_NETLIST)
quit -noprompt
