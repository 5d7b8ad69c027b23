# One-cell drop at SET above its budget

## Failure

The plan budgets the drop of a bitline pulled by one cell at 240 to 450 mV when SET fires. The macro bench measured 679 mV at the typical corner, and the disturb bench 433 to 510 mV over the five corners without mismatch (540 mV at typ once SET was gated by RWL_EN).

## Cause

A cell moves its bitline by about 1 mV/ps, and most of the drop builds up after the timing bitline has crossed the detector's threshold. In a short 16-column run at typ the detector switched 80 ps after the crossing, stop_n fell 80 ps later, and SET then passes a gate and the sg13g2_buf_8 driver into 32 amplifier tails and 10 fF of wire. In the low-power bench RWL rose 120 ps after the data wordlines, because the sequencer's RWL_EN comes out of a sg13g2_a21oi_1, whose rising edge is slower than that of the inverter that drives WL_EN. The timing bitline carries one bitline's junctions (one line_load and one precharge device) rather than the planned 1.6 times a bitline's load, because added load there would only delay the crossing and add to the drop.

## Fix

Two changes were made. SET is taken from the detector through one NOR gate and a sg13g2_inv_8, beside the STOP latch rather than behind it, and RWL is gated by the same WLG edge as the data wordlines, selected by a SENSE level that the sequencer sets before WL_EN rises. The drop in the macro bench at typ fell from 679 mV to 595 mV and then to 548 mV, and the disturb bench reads 386 to 456 mV over the five corners. The separation from the reference at SET is at least 191 mV at every corner without mismatch, so reads and computes are correct, and the victim's high node stays at 1.05 V or more. The macro-level drop is still above the budget and stays listed. The remaining candidates are a higher detector threshold and a lighter STOP load on the detector.
