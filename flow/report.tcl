proc figure { name value } {
  set channel [open $::env(DENTX_FIGURES) a]
  puts $channel "$name = $value"
  close $channel
}

proc finite { value what } {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "$what is not a finite number: $value"
  }
  return $value
}

# ROUTE
# The detailed router leaves its final violations in the routed block as the
# marker category DRC.
if { $::env(DENTX_REPORT) == "route" } {
  read_db $::env(DENTX_ODB)
  set block [ord::get_db_block]
  set category [$block findMarkerCategory DRC]
  if { $category == "NULL" } {
    error "the routed design holds no DRC markers of the detailed router"
  }
  figure violations [$category getMarkerCount]

  set cells 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { ![$master isFiller] && [$master getType] != "CORE_WELLTAP" } {
      incr cells
    }
  }
  set die [$block getDieArea]
  set micron [$block getDbUnitsPerMicron]
  puts "cells (no fill, no taps): $cells"
  puts "die: [expr {[$die dx] / double($micron)}] x [expr {[$die dy] / double($micron)}] um"
  exit
}

# TIMING AT ONE CORNER
set corner $::env(DENTX_REPORT)
read_liberty $::env(DENTX_LIB)
read_db $::env(DENTX_ODB)
read_sdc $::env(DENTX_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(DENTX_RCX)
write_spef $::env(DENTX_SPEF)
read_spef $::env(DENTX_SPEF)

report_checks -path_delay max -fields {slew cap input} -digits 3 -to [get_ports {lane_a lane_b}]
report_checks -path_delay min -fields {slew cap input} -digits 3 -to [get_ports {lane_a lane_b}]
report_checks -path_delay max -digits 3 -group_path_count 3
report_checks -path_delay min -digits 3 -group_path_count 3
report_clock_latency
check_setup -verbose

set setup [finite [sta::worst_slack -max] "worst setup slack"]
set hold [finite [sta::worst_slack -min] "worst hold slack"]
puts "worst setup slack $setup ns, worst hold slack $hold ns"
figure slack_${corner}_ns [format %.4f [expr {min($setup, $hold)}]]
