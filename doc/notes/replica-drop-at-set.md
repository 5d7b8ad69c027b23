# One-cell drop at SET above its budget

## Failure

The plan budgets the drop of a bitline pulled by one cell at 240 to 450 mV when SET fires. The macro bench measured 679 mV at the typical corner, and the disturb bench 433 to 510 mV over the five corners without mismatch (540 mV at typ once SET was gated by RWL_EN).

## Cause

A cell moves its bitline by about 1 mV/ps, and most of the drop builds up after the timing bitline has crossed the detector's threshold. In a short 16-column run at typ the detector switched 80 ps after the crossing, stop_n fell 80 ps later, and SET then passes a gate and the sg13g2_buf_8 driver into 32 amplifier tails and 10 fF of wire. In the low-power bench RWL rose 120 ps after the data wordlines, because the sequencer's RWL_EN comes out of a sg13g2_a21oi_1, whose rising edge is slower than that of the inverter that drives WL_EN. The timing bitline carries one bitline's junctions (one line_load and one precharge device) rather than the planned 1.6 times a bitline's load, because added load there would only delay the crossing and add to the drop.

## Fix

Two changes were made. SET is taken from the detector through one NOR gate and a sg13g2_inv_8, beside the STOP latch rather than behind it, and RWL is gated by the same WLG edge as the data wordlines, selected by a SENSE level that the sequencer sets before WL_EN rises. The drop in the macro bench at typ fell from 679 mV to 595 mV and then to 548 mV, and the disturb bench reads 386 to 456 mV over the five corners. The separation from the reference at SET is at least 191 mV at every corner without mismatch, so reads and computes are correct, and the victim's high node stays at 1.05 V or more. The macro-level drop is still above the budget and stays listed. The remaining candidates are a higher detector threshold and a lighter STOP load on the detector.

## Second fix

A run of the macro deck at typ, cut to the first fast compute and probed at the detector, showed RWL rising 53 ps after the wordlines and the detector switching 358 ps after RWL, when the timing bitline had already fallen to 0.33 V. The detector's PMOS carries only 4 uA at 0.8 V on its gate and 13 uA at 0.6 V, so it cannot switch before the line is well below its static trip point of 0.68 V, and a wider PMOS or an extra gain stage moved the drop in the disturb bench by less than 20 mV. Two loads were at fault instead. The timing bitline carried a bitline's sixteen access junctions and the write driver's junctions, which slowed its fall by 150 ps. RWL carried twelve dummy access gates that invert as RWL rises, where only half of a data row's accesses invert, because the other half has source and drain high.

Both loads were removed, and the row load of the short benches now holds half its gates with source and drain high, as a data row does. The backstop was rebuilt from three minimum-width inverters at the access device's length in place of four kit delay cells. In the macro deck at typ the compute's one-cell drop at SET is 342 mV and the read's 362 mV, with separations of 172 mV (pulled line) and 197 mV (unpulled) for the compute, and 0 wrong bits. The disturb bench without mismatch reads drops of 316 to 363 mV over the five corners and separations of 158 to 202 mV, and with 30 samples at fast the least separation is 132 mV. The backstop now follows the detector by 940 to 1,043 ps over the five corners.
