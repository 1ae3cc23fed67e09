# one corner's liberty alone, so no latency of the other corner mixes in
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]

# the derate is set again here so that a change to the constraints cannot loosen these figures
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port loads set after the first read are timed only once the parasitics are read again
read_spef $::env(TIMING_SPEF)

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
if {![check_setup -verbose]} {
  error "the constraints leave ports or endpoints untimed"
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
