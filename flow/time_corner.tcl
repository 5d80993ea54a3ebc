# One corner's Liberty alone: with both loaded, OpenSTA mixes corners in clock latency, and
# sign-off judges one corner at a time.
foreach name {FLOW_CORNER FLOW_ODB FLOW_SDC FLOW_LIBS FLOW_RCX_RULES} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "error: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed layout, as the flow's final report extracts them
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)

puts "corner $::env(FLOW_CORNER)"
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_cell_usage

# derate read back
# The worst register-to-register path of each kind is reported under the SDC's derate, and
# again between the same pins once the derate is removed.
foreach kind {max min} {
  set end [lindex [find_timing_paths -path_delay $kind -group_path_count 1 \
    -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]
  set ends($kind) [list [get_property $end startpoint] [get_property $end endpoint]]
}
foreach state {with without} {
  if { $state == "without" } {
    unset_timing_derate
  }
  foreach kind {max min} {
    puts "derate path $kind $state"
    report_checks -path_delay $kind -from [lindex $ends($kind) 0] -to [lindex $ends($kind) 1] \
      -format full -digits 6
  }
}
exit
