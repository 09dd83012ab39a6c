read_db $::env(FLOW_ODB)

if {$::env(FLOW_REPORT) == "drc"} {
  drt::check_drc -output_file $::env(FLOW_DRC_FILE)
  exit
}

read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# the SDC sets them too; repeated so that no figure is read without them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose

if {$::env(FLOW_REPORT) == "power"} {
  # OpenSTA's default input activity, and a bitstream near mu = 1/2 on bs
  set_power_activity -input -activity 0.1
  set_power_activity -input_ports [get_ports bs] -activity 0.5
  report_power -digits 4
} else {
  report_checks -path_delay $::env(FLOW_REPORT) -group_path_count 3 -format full_clock_expanded -digits 3
  report_worst_slack -$::env(FLOW_REPORT) -digits 4
}
