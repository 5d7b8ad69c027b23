# Model separation above the drawn column's

## Failure

The first agreement runs put the model's separation at SET 5 to 12% above the extracted column's at every corner (typ: 205.5 against 194.5 mV on one-cell lines, 225.5 against 202.1 mV on unpulled lines). An attempt to take each path's current onset and the wordlines' coupling from a deck with held lines made it worse (24.5% at typ) and was dropped.

## Cause

The model starts every path at one effective time, taken from the replica's crossing in the timing deck. The half paths start later than the cells and the replica under the same wordline edge, so the reference lines fall less in the transistors than the measured ratio predicts. The held-line deck also counted the charge that PRE_N and SA_PRE_N couple into every line, which falls within the same few hundred picoseconds as the wordline edge and cannot be told apart there.

## Fix

None yet. The model meets the specification's 15% at the corners run so far with about 3% in hand. A separate onset for the half paths, measured with the precharge released well before the wordlines rise, is the next step.
