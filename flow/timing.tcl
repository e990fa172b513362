# sequencer timing at one corner

# Load the routed design
foreach library $::env(SEQUENCER_LIBS) {
    read_liberty $library
}
read_db $::env(SEQUENCER_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_SPEF)

# Check the constraints and the annotation
report_parasitic_annotation -report_unannotated
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked logic"
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
