#------------------------------------------------------------------------------
# flow_timing.tcl  routed sequencer timing at one corner
#------------------------------------------------------------------------------

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBERTY} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "flow_timing: $name is not set or not readable"
    exit 1
  }
}

# design and one corner
read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_spef    $::env(FLOW_SPEF)

set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# timing
puts "clocks = [llength [all_clocks]]"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# routing
set block [ord::get_db_block]
puts "routed = [expr {[$block designIsRouted 0] ? 1 : 0}]"
puts "antenna_nets = [check_antennas]"

# The detailed router keeps its markers in the database as well as in its
# report. A database without the category was never checked.
set category [$block findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
  puts stderr "flow_timing: the database holds no router DRC markers"
  exit 1
}
puts "drc_markers = [$category getMarkerCount]"

# area
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
puts "area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
exit 0
