set ::clock_tree_built 1
source $::env(TAP_CTRL_SDC)

repair_timing_helper

if { [catch { detailed_placement } message] } {
  error "detailed placement after the clock tree failed: $message"
}
check_placement -verbose
