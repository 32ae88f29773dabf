# Routed tracking logic timed at the slow and fast corners, run by flow/run.sh

set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/5_route.odb
read_sdc $results/5_route.sdc
set_propagated_clock [all_clocks]

# Parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/tvn_logic.spef
read_spef $out/tvn_logic.spef

# The derate as the timer holds it, read back by turvane/flow.py
write_sdc -no_timestamp $out/applied.sdc

foreach corner {slow fast} {
  puts "slack $corner setup [sta::worst_slack -corner $corner -max]"
  puts "slack $corner hold [sta::worst_slack -corner $corner -min]"
  report_checks -path_delay max -corner $corner -group_path_count 5 -format full_clock_expanded \
    -digits 3 > $out/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -group_path_count 5 -format full_clock_expanded \
    -digits 3 > $out/hold_$corner.rpt
}

# Cells of the routed netlist, without taps and fillers
set logic_cells 0
set logic_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_WELLTAP CORE_SPACER}} continue
  incr logic_cells
  set logic_area [expr {$logic_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells $logic_cells"
puts "area $logic_area"
