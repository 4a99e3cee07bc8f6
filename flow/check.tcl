# Timing of one corner, or the routed layout's own checks, on the flow's final database

set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb

if { $::env(CHECK) == "layout" } {
  # routing DRC on the filled layout, then antenna ratios
  drt::check_drc -output_file $::env(CHECK_REPORT)
  check_antennas -report_file $::env(CHECK_REPORT).antenna

  set block [ord::get_db_block]
  set die [$block getDieArea]
  set core [$block getCoreArea]
  set dbu [$block getDefUnits]
  puts [format "die area %.3f um2" [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]]
  puts [format "core area %.3f um2" [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]]
  report_design_area
  puts "check done"
  exit
}

read_liberty $::env(CHECK_LIB)
read_sdc $::env(CHECK_SDC)

# The rows take a 5 % derate on every delay, whatever the constraints say.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
puts "check done"
