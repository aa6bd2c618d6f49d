set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

switch $::env(FLOW_MODE) {
  timing {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
    report_check_types -violators -max_slew -max_capacitance -max_fanout
  }
  sdf {
    # CELL DELAYS FOR THE ACTIVITY SIMULATION
    write_sdf -no_timestamp -no_version -include_typ -digits 4 $::env(FLOW_SDF)
  }
  power -
  activity {
    # POWER AT 160 MHZ
    create_clock -name vco -period 6.25 [get_ports vco]
    set_propagated_clock [get_clocks vco]

    # Without a VCD, inputs toggle at OpenSTA's default density and registers
    # follow their clocks.
    if {$::env(FLOW_MODE) eq "activity"} {
      read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
      report_activity_annotation
    }
    report_power -digits 6
    report_power -instances [get_cells *] -digits 6 > $::env(FLOW_MODE)_instances.txt
  }
  default {
    error "unknown FLOW_MODE $::env(FLOW_MODE)"
  }
}
