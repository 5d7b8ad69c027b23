# Disturb run stopped by the simulator

## Failure

After the disturb bench was changed to drive RWL through the same WLG buffer as the data wordlines, as the decoder now does, slow-corner sample 1 of the CI run stopped with 'timestep too small' at 2.256 ns, at node q_pre. That run gave no value, so the no_flip row could not be judged and the sign-off failed.

## Cause

No node moves at that time: the first stimulus edge is at 5 ns, and a run stopped at 2.25 ns shows every control node static. With the step allowed to grow to 200 ps in this quiet stretch, one Newton solve did not converge. The same sample had run to the end with the earlier RWL drive, so the circuit change only moved where the solver fell over.

## Fix

The bench holds the step to 100 ps (`tran 100p 52n`). All 120 samples at slow, fast, sf and fs then ran to the end with no flip, at about 14 s of CPU each, as before.
