# Band selection timing at one corner

set corner $::env(CORNER)
set report $::env(TIMING_REPORT)
set spef [file rootname $report].spef

# Read the routed design and the corner's cells
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIBERTY)

# Extract with the corner's own rules
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $spef
read_spef $spef

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(BAND_SELECT_SDC)

# Read the parasitics again, since OpenSTA times a load set after them wrongly
read_spef $spef

# Stop on a path that the constraints leave untimed
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    puts stderr "corner_timing: check_setup found untimed or ambiguous paths at $corner"
    exit 1
}

# Write the report
set out [open $report w]
puts $out "corner $corner"
close $out
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
