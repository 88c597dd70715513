# Final timing of the routed logic
source $::env(PLATFORM_TCL)

define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
if {abs([sta::unit_scale time] / 1e-12 - 1) > 1e-6} {
  error "Liberty's time unit is not 1 ps"
}

set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Check that every endpoint is constrained
check_setup -verbose -unconstrained_endpoints

# Report each corner's worst paths and slack
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 1 \
    > $::env(REPORTS_DIR)/final_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 1 \
    > $::env(REPORTS_DIR)/final_hold_$corner.rpt
  puts "slack $corner setup [sta::worst_slack -max -corner $corner]"
  puts "slack $corner hold [sta::worst_slack -min -corner $corner]"
}
