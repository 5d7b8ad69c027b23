# Clock tree removal took the port buffers too

## Failure

The first flow run that took the clock tree out again after the tree builder stopped at the SPICE conversion of the routed netlist. The converter reported that port ld_cmp and port cmp are shorted, and the routed netlist tied LD_CMP to CMP and SA_PRE_N to RWL_EN with assign statements.

## Cause

LD_CMP is the held compute code and SA_PRE_N the sequencer's release, so each has the same logic as CMP and RWL_EN, and synthesis gives each its own sg13g2_buf_1. The post-tree script passed the tree's instance names to remove_buffers as one Tcl list. The command looks that list up as one name, finds nothing, and then removes every buffer of the design, as it does when it is given no instance. The log showed 13 buffers removed where the tree held 11.

## Fix

The instances are passed to remove_buffers one by one (`remove_buffers {*}$names`), and only when the tree left any. The routed sequencer then holds 39 cells with both port buffers, 0 routing and antenna markers, and a setup slack of 1.34 ns and a hold slack of 0.17 ns, worst of the slow and fast corners with the 5% derate (`signoff sim signoff/logram.toml flow`, commit 0698146).
