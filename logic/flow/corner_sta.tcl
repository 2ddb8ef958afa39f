# Sign-off timing at one corner

foreach name {FLOW_RESULTS CORNER_LIBERTY CORNER_NAME FLOW_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "corner_sta.tcl: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)
set corner $::env(CORNER_NAME)

# Load the routed block with this corner's Liberty alone
read_liberty $::env(CORNER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Report the paths for the log
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
check_setup -verbose

# Report the worst slacks for the reader
puts "== corner $corner"
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== end"
