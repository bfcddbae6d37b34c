# Timing of the routed logic at one corner

# load the routed design with this corner's libraries alone
read_db $::env(RESULTS_DIR)/6_final.odb
set corner $::env(CORNER_NAME)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $corner"
report_units

# echo the derates as the timer holds them
set constraints $::env(REPORTS_DIR)/corner_$corner.sdc
write_sdc -no_timestamp $constraints
set handle [open $constraints r]
foreach line [split [read $handle] "\n"] {
  if { [string match "set_timing_derate*" $line] } {
    puts "derate $line"
  }
}
close $handle

report_parasitic_annotation
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
