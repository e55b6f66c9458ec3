# Band selection constraints

# Load the mean clock arrival for port delays
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
create_clock -name vco_div -period 6.0 [get_ports vco_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Propagate clocks once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate every cell and net by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports against clk_ref, with about 30% of its period outside
set input_max 9.0
set inputs [get_ports {rst_n start target[*]}]
set outputs [get_ports {band[*] done}]
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max $input_max $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 9.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The two clocks are asynchronous. The Gray count is the only path from vco_div into
# clk_ref: bound it to one vco_div period, clock latency aside, so that the bits
# arrive within one count of each other, and drop its hold check.
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks vco_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks vco_div] -to [get_clocks clk_ref]

# The reset is the only path from clk_ref into vco_div, and is released at any phase of
# vco_div. The counters leave zero by one bit, before any window opens, so a late
# release costs at most a count: bound the path to one vco_div period after the
# port's own delay, and drop its removal check.
set_max_delay [expr {$input_max + 6.0}] -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks vco_div]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks vco_div]
