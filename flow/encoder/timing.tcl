# Routed encoder at one corner: worst setup and hold slack, read by scripts/encoder_flow.py
foreach name {RESULTS_DIR LIBERTY CORNER_NAME} {
  if {![info exists ::env($name)]} {
    puts "timing: $name is not set"
    exit 1
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
# worst_slack_cmd gives seconds
puts "slack $::env(CORNER_NAME) setup [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "slack $::env(CORNER_NAME) hold [expr {[sta::worst_slack_cmd min] * 1e9}]"
exit 0
