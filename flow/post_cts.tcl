# Read the SDC again on the built tree, then repair setup and hold.
set ::clock_tree_built 1
source $::env(MARCH_BIST_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
