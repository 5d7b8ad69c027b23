#------------------------------------------------------------------------------
# pre_route.tcl  fill cells ahead of detailed routing
#------------------------------------------------------------------------------

# Fill placed before the detailed router is part of its DRC check. The
# stock flow would place it afterwards, unchecked.
filler_placement $::env(FILL_CELLS)
check_placement
