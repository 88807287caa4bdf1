# ==============================================================================
# timing.tcl -- slack of the routed sequencer at one corner
# ==============================================================================
# Run by flow.tcl in OpenROAD, once for each Liberty corner, so that no corner
# sees another's clock latencies.
foreach name {SPOQI_LIB SPOQI_ODB SPOQI_SDC SPOQI_RCX} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "timing.tcl: $name does not name a readable file"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Design and constraints
# ------------------------------------------------------------------------------
read_liberty $::env(SPOQI_LIB)
read_db $::env(SPOQI_ODB)
set ::clock_tree_built 1
read_sdc $::env(SPOQI_SDC)

# ------------------------------------------------------------------------------
# Parasitics from the routed wires
# ------------------------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SPOQI_RCX)

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
