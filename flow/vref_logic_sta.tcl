# ----------------------------------------------------------------------
# vref_logic_sta.tcl    Routed timing of vref_logic at one corner
# ----------------------------------------------------------------------

foreach liberty $::env(STA_LIBERTY) {
    read_liberty $liberty
}
read_db   $::env(STA_RESULTS)/6_final.odb
read_sdc  $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Constraints
# Outputs and static inputs carry bounds in place of port delays, so only
# these checks of check_setup apply. A clock on a port that does not exist
# is only a warning in read_sdc, and shows up here.
if {![check_setup -verbose -no_clock -unconstrained_endpoints -loops \
          -generated_clocks -multiple_clock]} {
    error "unclocked registers or unconstrained endpoints"
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
