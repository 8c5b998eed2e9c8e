# Sign-off timing of the routed stil_sel, run by flow/run.py in OpenROAD on the stock
# flow's final database: both corners loaded, the project's constraints (with their 5 %
# derate), the strobe's clock propagated through its kept gates, the wires as the flow
# extracted them (6_final.spef). Prints, for each corner, "sta: CORNER setup SLACK hold
# SLACK" in ns, the number of endpoints and of untimed ones (no finite setup slack), and
# a line "sta: untimed PIN" for each of those.
# Reads RESULTS (the flow's results folder), SDC, SLOW_LIB, FAST_LIB from the environment.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [get_clocks stb]
read_spef $::env(RESULTS)/6_final.spef

# every endpoint must be timed: a latch's D pin as well as an output; flow/run.py refuses any
# untimed one but those the constraints declare asynchronous
set untimed {}
set ends [sta::endpoints]
foreach end $ends {
  if { [get_property $end slack_max] == "INF" } { lappend untimed [get_full_name $end] }
}
puts "sta: endpoints [llength $ends] untimed [llength $untimed]"
foreach pin $untimed { puts "sta: untimed $pin" }

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts [format "sta: %s setup %.4f hold %.4f" $corner $setup $hold]
}
