# Routed self-test logic: antennas, extraction and slack at one Liberty corner
foreach name {LIB_FILE ODB_FILE SDC_FILE RCX_RULES CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIB_FILE)
read_db $::env(ODB_FILE)
read_sdc $::env(SDC_FILE)

puts "antenna_nets [check_antennas]"

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set_propagated_clock [all_clocks]

# 5% derate on cell and wire delays, against the path in both checks
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup $::env(CORNER) [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold $::env(CORNER) [sta::format_time [sta::worst_slack_cmd min] 4]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
exit 0
