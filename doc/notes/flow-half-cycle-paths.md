# Half-cycle paths from HALF failed setup in the flow

## Failure

The first routed sequencer missed setup at the slow corner by 22 ps with the 5% derate (flow bench, slow Liberty corner). All five failing endpoints were outputs (LD_RD, LD_CMP, RWL_EN, WE, WL_EN), reached from the negative-edge flop HALF under the 200 MHz clock. Setup repair with a 0.3 ns margin gained only 60 ps.

## Cause

HALF is launched on the falling edge, so its paths to the outputs have half a period (2.5 ns) less the 1 ns output delay. The repair could only insert buffers, because the cell set of the sign-off configuration holds a single drive strength of most gates and every other cell is dont_use. In fast mode, however, HALF is loaded with the precharge phase and not MODE_FAST and stays low, so these paths never switch under the 200 MHz clock. Under the 4 MHz clock, where HALF does switch, they have 73 ns of slack.

## Fix

The constraints declare the paths through HALF's output false for the 200 MHz clock only, and keep them timed under the 4 MHz clock. The flow bench then reads 1.41 ns of setup slack at the slow corner.
