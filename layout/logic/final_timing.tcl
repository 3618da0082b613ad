# ROUTED DESIGN AT ONE CORNER
set results $::env(FLOW_RESULTS)
read_liberty $::env(CORNER_LIB)
read_verilog $results/6_final.v
link_design ammdiodethermal_logic
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(LOGIC_SDC)

# CONSTRAINT CHECK
if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
  error "the constraints leave endpoints, clocks or loops unchecked"
}

# SUMMARY
# The half-cycle paths end on the falling-edge registers of sar_ctrl.
# OpenSTA crashes on find_timing_paths -to a list of instances, so the
# paths are found to the registers' data pins.
set fall_registers [all_registers -fall_clock gclk]
set fall_pins [all_registers -fall_clock gclk -data_pins]
if {[llength $fall_pins] == 0} {
  error "no register is clocked on the falling edge of gclk"
}
set fall_slacks {}
foreach path [find_timing_paths -path_delay max -to $fall_pins] {
  lappend fall_slacks [get_property $path slack]
}

puts "corner $::env(CORNER)"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
puts "fall_setup_slack_ns [format %.4f [tcl::mathfunc::min {*}$fall_slacks]]"

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay max -from [all_registers -rise_clock gclk] -to $fall_registers -digits 3
report_checks -path_delay max -from $fall_registers -to [all_registers -rise_clock gclk] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
