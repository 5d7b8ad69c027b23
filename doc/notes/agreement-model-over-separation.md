# Model separation above the drawn column's

## Failure

The first agreement runs put the model's separation at SET 6 to 12% above the extracted column's at every corner (typ: 205.5 against 194.5 mV on one-cell lines, 225.5 against 202.1 mV on unpulled lines). Two corrections made it worse before the cause was found. Starting RWL from RWL_EN instead of WL_EN had hidden part of the error, and with RWL started from WL_EN, as the decoder does, the fast corner reached 17.4%. Onsets taken from the charge into lines held at VDD made typ 24.5%, because that charge also held what the PRE_N and SA_PRE_N edges couple into every line. The kick of the input pairs at SET was measured in a separate deck and found to move the lines by less than 3 mV at SET's 50% point, so it is not the cause.

## Cause

The model started the cells and the half paths at the replica's effective start, taken from the TBL crossing. On the same wordline edge they start about 25 ps later than the replica at typ, so the model let every line fall for too long before SET. The line capacitance was also measured with all lines falling together, which leaves out about 2.4 fF (8%) of coupling between lines.

## Fix

The agreement bench takes the cells' and half paths' starts from a read of the drawn column with its wordline drivers and no SET, and the line capacitance with one line falling at a time. The error at typ fell from 11.6% to 4.3%. Couplings of the wordline and precharge edges into the lines are not modelled (about +10 mV on an unpulled line at SET at typ).
