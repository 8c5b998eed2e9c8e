# Sign-off timing of the routed stil_sel, run by flow/run.py in OpenROAD on the stock
# flow's final database: both corners loaded, the project's constraints (with their 5 %
# derate), the wires as the flow extracted them (6_final.spef). Prints, for each corner,
# "sta: CORNER setup SLACK hold SLACK" in ns, and the number of unconstrained endpoints.
# Reads RESULTS (the flow's results folder), SDC, SLOW_LIB, FAST_LIB from the environment.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

# every output and every input must be timed
set unconstrained 0
set ends [sta::endpoints]
foreach end $ends {
  if { ![sta::pin_is_constrained $end] } { incr unconstrained }
}
puts "sta: endpoints [llength $ends] unconstrained $unconstrained"

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts [format "sta: %s setup %.4f hold %.4f" $corner $setup $hold]
}
