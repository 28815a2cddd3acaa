# Routed scrambler at one corner: extracted parasitics, propagated clock, 5 % derate
foreach name {FLOW_RESULTS TIMING_CORNER TIMING_LIBERTY GEOTRIM_SDC} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(FLOW_RESULTS)

read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(GEOTRIM_SDC)
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths for the record
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -from [get_ports {th[*]}] -format end -group_path_count 9

# electrical limits and constraint coverage
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# figures
puts "corner $::env(TIMING_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
