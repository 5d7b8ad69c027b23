#------------------------------------------------------------------------------
# constraint.sdc  clocks and port delays of the sequencer
#------------------------------------------------------------------------------

set fast_period 5.0
set slow_period 250.0
set io_share    0.2

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------

create_clock -name clk_fast -period $fast_period [get_ports clk]

# Fast and low-power mode drive the same port, never both at once. The tree
# builder stops on a second clock at one port (CTS-0114), so the low-power
# clock is added only once the tree is built.
set clocks [list clk_fast $fast_period]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name clk_slow -period $slow_period -add [get_ports clk]
  set_clock_groups -physically_exclusive -group clk_fast -group clk_slow
  lappend clocks clk_slow $slow_period
}

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

set inputs [delete_from_list [all_inputs] [get_ports clk]]

foreach {clock period} $clocks {
  set_input_delay  [expr {$period * $io_share}] -clock $clock -add_delay $inputs
  set_output_delay [expr {$period * $io_share}] -clock $clock -add_delay [all_outputs]
}

#------------------------------------------------------------------------------
# Exceptions
#------------------------------------------------------------------------------

# HALF is loaded with the precharge phase and not MODE_FAST, so it stays low
# in fast mode. Its half-cycle paths to the outputs switch only under the
# low-power clock, where they stay timed.
set_false_path -from [get_clocks clk_fast] -through [get_pins {half*/Q}]
