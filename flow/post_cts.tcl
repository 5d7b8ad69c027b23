#------------------------------------------------------------------------------
# post_cts.tcl  both clocks, then timing repair after the tree
#------------------------------------------------------------------------------

# Tree removal
# The tree builder always places a root buffer and leaf buffers, while the
# two clock gates drive the eight clock pins directly, and every buffer costs
# charge on each gated edge. remove_buffers is given the tree's instances one
# by one, because given one unknown name it removes every buffer of the
# design, the one that gives LD_CMP a driver apart from CMP too.
set tree_buffers [get_cells -quiet {clkbuf_* clkload* delaybuf_*}]
if {[llength $tree_buffers] > 0} {
  remove_buffers {*}[lmap cell $tree_buffers {get_full_name $cell}]
}

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
