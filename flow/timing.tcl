foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBERTY FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FLOW_SPEF)

# REPORT
# The figures are read from the report_worst_slack lines. The paths are kept
# beside them for the reader.
set report $::env(FLOW_REPORT)
tee -quiet -file $report { check_setup -verbose }
tee -quiet -append -file $report { report_worst_slack -max -digits 4 }
tee -quiet -append -file $report { report_worst_slack -min -digits 4 }
tee -quiet -append -file $report { report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 }
tee -quiet -append -file $report { report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 }
