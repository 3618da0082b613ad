current_design ammdiodethermal_logic

set period 1000.0
set analog_outputs [get_ports {pre_a run_a pre_b run_b share dac_rst step_on plate_on[*] cmp_en cmp_latch}]
set host_outputs [get_ports {code[*] range valid}]

# CLOCKS
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Every register is clocked through the pd gate in power_ctl. A combinational
# clock on the gate's output keeps OpenSTA from tracing latency through pd.
create_generated_clock -name gclk -combinational -source [get_ports clk] \
  -master_clock clk [get_pins power.clock_gate/X]
set_clock_uncertainty -setup 0.25 [get_clocks gclk]
set_clock_uncertainty -hold 0.05 [get_clocks gclk]

# Once the tree is built, the SDC is read again and the clocks propagate.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports q]
set_load 0.02 $analog_outputs
set_load 0.05 $host_outputs

# COMPARATOR
# q follows the latch pulse, which rises on a clk rise, and is read at the
# next fall. The budget gives a slow decision at a small input 250 ns.
set_input_delay -clock clk -max 250.0 [get_ports q]
set_input_delay -clock clk -min 5.0 [get_ports q]

# SWITCH CONTROLS
# Every control must settle within the half-cycle in which it changes, so
# both clock edges capture the analog outputs.
set_output_delay -clock clk -max 100.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs
set_output_delay -clock clk -clock_fall -max 100.0 $analog_outputs -add_delay
set_output_delay -clock clk -clock_fall -min 0.0 $analog_outputs -add_delay

# HOST PINS
set_output_delay -clock clk -max 200.0 $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# pd is asynchronous to clk. The reset synchroniser and the output isolation
# take it at any time, so its paths keep a bound for setup and no hold check.
# The bound includes the host's 200 ns on code, range and valid.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 250.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
