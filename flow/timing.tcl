# ==============================================================================
# timing.tcl  routed sequencer's slack at one library corner
# ==============================================================================

foreach library $::env(REBEC_LIBS) {
    read_liberty $library
}
read_db   $::env(REBEC_ODB)
read_sdc  $::env(REBEC_SDC)
read_spef $::env(REBEC_SPEF)
set_propagated_clock [all_clocks]

report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
