# Stock flow settings that failed on the sequencer

## Failure

Three of the stock flow's defaults stopped the sequencer or broke its netlist. The power grid stopped with PDN-0185 (insufficient width for the TopMetal1 straps). The clock tree builder stopped with CTS-0114 (clock clk_slow overlaps a previous clock). Once both were past, the routed netlist tied SA_PRE_N to PRE_N with an assign, which the SPICE converter refuses because a port needs its own driver.

## Cause

The platform's grid places TopMetal1 and TopMetal2 straps at a 75.6 um pitch with a 13.6 um offset, which does not fit the sequencer's core of about 50 um. The tree builder cannot take two clocks defined on one port. Timing-driven global placement starts by removing every buffer of synthesis, including the one that synthesis inserts to give SA_PRE_N a driver apart from PRE_N.

## Fix

The sequencer has its own grid with a TopMetal1 and TopMetal2 ring and Metal1 rails tied to it at the ring, so Metal2 to Metal5 stay free for signals. The constraints add the 4 MHz clock only once the clock tree is built, and the timing repair after the tree runs with both clocks. Global placement is not timing-driven, so the SA_PRE_N buffer is kept.
