# One-cell drop at SET above its budget

## Failure

The plan budgets the drop of a bitline pulled by one cell at 240 to 450 mV when SET fires. The macro bench measured 679 mV at the typical corner, and the disturb bench 433 to 510 mV over the five corners without mismatch (540 mV at typ once SET was gated by RWL_EN).

## Cause

A cell moves its bitline by about 1 mV/ps, and most of the drop builds up after the timing bitline has crossed the detector's threshold. In a short 16-column run at typ the detector switched 80 ps after the crossing, stop_n fell 80 ps later, and SET then passes a gate and the sg13g2_buf_8 driver into 32 amplifier tails and 10 fF of wire. RWL also rises about 85 ps after the data wordlines, because the sequencer makes RWL_EN from WL_EN with one more gate. The timing bitline carries one bitline's junctions (one line_load and one precharge device) rather than the planned 1.6 times a bitline's load, because added load there would only delay the crossing and add to the drop.

## Fix

Not fixed yet. The separation from the reference at SET is at least 212 mV at every corner, so reads and computes are correct, and the disturb bench shows the victim's high node at 1.06 V or more. The extra swing costs precharge energy in every operation and narrows the disturb margin. The candidates are a SET driver fed from the detector rather than through the latch, RWL_EN raised with WL_EN, and a higher detector threshold.
