# Port delays count from the built tree, so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(HURTLECLK_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the tree's repair failed: $message"
}
check_placement -verbose
