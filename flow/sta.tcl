# worst slack of the routed sinc3 at one library corner
foreach lib $::env(SINC3_LIB) {
  read_liberty $lib
}
read_db $::env(SINC3_ODB)
read_spef $::env(SINC3_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SINC3_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay max -from [get_ports rst_n] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# An unconstrained design reports an infinite slack, which is no figure.
foreach {name side} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} {
    error "no $name path is timed"
  }
  puts [format "worst %s slack %.4f" $name $slack]
}
