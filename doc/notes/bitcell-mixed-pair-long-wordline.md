# Mixed pair with a wordline held too long

## Failure

In a short bench of two cells on one 22 fF bitline pair (one holding 1, one holding 0, both wordlines held high for 1.8 ns), the high node of the cell holding 1 fell below its inverter's trip point at slow (0.39 V against 0.48 V) and the cell began to flip.

## Cause

The bitline was pulled down to about 0.3 V by the other cell. At that level the victim's access device conducts fully and overpowers its weak pull-up, which was made weak on purpose for writes.

## Fix

No change to the cell. The margin is 0.61 V at slow and 0.90 V at fs when the bitline has fallen by 0.5 V, and stays above 200 mV until the bitline is near 0.3 V. The wordline must therefore be ended by the replica (or by the backstop delay chain) well before the line falls that far, which the disturb bench checks.
