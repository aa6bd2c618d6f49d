set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

if {$::env(FLOW_MODE) eq "timing"} {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
  report_check_types -violators -max_slew -max_capacitance -max_fanout
} else {
  # POWER AT 160 MHZ
  # Default switching activity: inputs toggle at OpenSTA's default density and
  # registers follow their clocks, because no simulated activity is at hand.
  create_clock -name vco -period 6.25 [get_ports vco]
  set_propagated_clock [get_clocks vco]
  report_power -digits 6
}
