# ==============================================================================
# timing.tcl   Routed timing of citar_seq at one Liberty corner
# ==============================================================================

set corner $::env(TIMING_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)

# ------------------------------------------------------------------------------
# routed design
# ------------------------------------------------------------------------------
foreach library $libraries {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(SDC_FILE)

# ------------------------------------------------------------------------------
# parasitics of the routed wires
# ------------------------------------------------------------------------------
# The kit's extraction rules have one corner, so both Liberty corners see the
# same wires.
set spef $::env(RESULTS_DIR)/timing_$corner.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
read_spef $spef

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(REPORTS_DIR)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

set_cmd_units -time ns
puts "corner = $corner"
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                                     + [sta::max_fanout_violation_count]}]"
