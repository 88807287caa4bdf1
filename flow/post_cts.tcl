# ==============================================================================
# post_cts.tcl -- timing repair after the clock tree
# ==============================================================================
# The SDC is read again with the tree built, so its clocks are propagated
# before the repair. The flow has unset SDC_FILE by this step.
set ::clock_tree_built 1
read_sdc $::env(SPOQI_SDC)

repair_timing_helper
detailed_placement
