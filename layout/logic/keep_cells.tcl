# KEPT CELLS
# The clock gate and the isolation cells that power_ctl instances by name must
# keep their size. OpenROAD cannot read the string value of the RTL's
# dont_touch attribute, so the run drops it from the netlist and marks the
# cells here. A marked cell is skipped by global_connect, so the supply pins
# are connected with the mark lifted.
set kept [get_cells {power.clock_gate power.code_iso*.iso power.range_iso power.valid_iso}]
if {[llength $kept] != 13} {
  error "expected the clock gate and 12 isolation cells, found [llength $kept] cells"
}
unset_dont_touch $kept
global_connect
set_dont_touch $kept
