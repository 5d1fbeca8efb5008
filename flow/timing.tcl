# Timing of the routed design at one corner

read_liberty $::env(LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb

# Scale the nominal capacitance to the corner
set file [open $::env(CHECK_DIR)/nominal.spef]
set text [read $file]
close $file
if {[string first "*C_UNIT 1 PF" $text] < 0} {
  error "nominal.spef has no *C_UNIT 1 PF line"
}
set text [string map [list "*C_UNIT 1 PF" "*C_UNIT $::env(CAP_SCALE) PF"] $text]
set spef $::env(CHECK_DIR)/$::env(CORNER).spef
set file [open $spef w]
puts -nonewline $file $text
close $file
read_spef $spef

# Constrain with propagated clocks
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# Report
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose -unconstrained_endpoints
report_parasitic_annotation
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
