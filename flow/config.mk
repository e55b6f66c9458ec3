# Band selection flow settings

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = band_select
export PLATFORM = sky130hd
export VERILOG_FILES = $(project_dir)/rtl/band_select.sv
export SDC_FILE = $(flow_dir)/band_select.sdc

# Map logic against vco_div, in picoseconds. Left unset, the flow would take the
# first period in the SDC, clk_ref's in nanoseconds, as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 6000

# Leave adders to ABC. The platform's adder mapping builds a ripple carry of half
# adders, which is too slow for vco_div at the slow corner.
export ADDER_MAP_FILE :=

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair with 0.1 ns to spare, since the corner timing extracts with the kit's
# max and min rules, not the flow's nominal ones.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree in post_cts.tcl, which reads the SDC again so that the port
# delays count from the registers' mean clock arrival. The flow has dropped
# SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export BAND_SELECT_SDC = $(SDC_FILE)
