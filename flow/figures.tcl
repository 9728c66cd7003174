# worst slack of the final layout at one corner, and the core area
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(ESSTASH_SDC)

# The SDC sets loads after the first SPEF, and they are timed right only once it is read again.
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

# A slack beyond the period means that no path was timed.
foreach {name side} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 6.0} { error "no $name path was timed" }
  puts "figure $name [format %.3f $slack]"
}
puts "figure core_area [format %.1f $area]"
