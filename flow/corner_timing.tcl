set corner $::env(TIMING_CORNER)
set report $::env(TIMING_REPORT)
set library_key "[string toupper $corner]_LIB_FILES"

foreach library $::env($library_key) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(GAZFA_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# WORST PATHS
set details [file rootname $report]_paths.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 1 > $details
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 1 >> $details
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $details
check_setup -verbose >> $details

# FIGURES
# Slack in ps, the library's unit. An endpoint that no clock reaches would leave a path unjudged,
# so the unclocked and unconstrained counts are written too.
set setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]
set setup_tns [sta::time_sta_ui [sta::total_negative_slack_cmd max]]
set hold_tns [sta::time_sta_ui [sta::total_negative_slack_cmd min]]

set out [open $report w]
puts $out "corner $corner"
puts $out "setup_slack_ps [format %.3f $setup_slack]"
puts $out "hold_slack_ps [format %.3f $hold_slack]"
puts $out "setup_tns_ps [format %.3f $setup_tns]"
puts $out "hold_tns_ps [format %.3f $hold_tns]"
puts $out "end of timing report"
close $out
