set ::clock_tree_built 1
source $::env(GAZFA_SDC)

log_cmd estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after the post-CTS repair failed: $message"
}
check_placement -verbose
