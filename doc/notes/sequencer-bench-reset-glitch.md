# Sequencer bench failed the gate netlist after a reset

## Failure

The first runs of the sequencer's self-checking bench passed on the RTL but failed on the gate netlist. After a reset in the middle of a low-power operation the bench reported a precharge outside an operation, and a stand-in model of the array wrote and read rows that no operation had addressed. With the behavioural model in its place, 13 computes on each netlist failed: their AND and NOR bits came out unknown where the bench expected 0.

## Cause

The bench runs the gates without delays. When RST_N falls, the count bits and the half-count flop clear in successive delta cycles, so PRE_N, WE and RWL_EN pulse for zero time. A stand-in that acted on every edge took those pulses as operations, and the bench's edge monitor took PRE_N's as a precharge. The behavioural model ignores them, because a write needs the measured write time. The unknown compute bits came from rows whose last write a reset had cut short. The model carries an unknown cell onto its line, so AND and NOR are unknown even where the other cell holds 0, while the bench's four-valued reference gave 0 there.

## Fix

The bench judges a control level a picosecond after the event, so a zero-width pulse is not judged. The timing of a real glitch belongs to the transistor benches. After a reset every output latch is unknown, and so is the row under a cut write. A compute bit is not judged where either row holds an unknown cell. With these rules the bench reads 0 failures on both netlists, and the planted half-count fault still gives 591 failures on the RTL.
