# Low-power current above the limit

## Failure

The low-power current bench (computes at one per microsecond, 4 MHz clock, results toggling, synthesised sequencer) read 11.8 uA at the typical corner, then 5.0 uA once SET no longer overlapped the amplifier precharge (see the note 'SET held into the next precharge'). The specification allows 4 uA and the plan budgets 2.8 uA.

## Cause

The supply charge of one operation was split by time window in a run of the same deck. Of 5.09 pC, 2.06 pC flowed in the 3 ns after PRE_N fell (bitlines, reference lines, timing bitline and the amplifiers' internal nodes being restored), 1.94 pC in the 6 ns after the wordlines rose (wordlines and RWL, amplifier decisions, output latches and their loads, the SET and load lines), 0.60 pC at the clock edge that ends the operation, and 0.31 pC over the rest of the microsecond, which is leakage. The plan's 2.0 pJ per operation is well below this. By estimate, the amplifiers' internal nodes alone, which all discharge at every decision, take about 20 fF each, or 0.7 pC for 32 amplifiers, and the output latches switch 10 fF of load on each changed output.

## Fix

Not fixed yet. Aligning RWL with the data wordlines and taking SET from the detector cut the one-cell drop in the macro bench from 679 to 548 mV, but the current moved only from 5.04 to 5.01 uA, so the bitline swing is not the main term. The next steps are the amplifiers' internal precharge, the drive of the SET, SA_PRE_N and load lines, and the output latch's switching energy. The row stays on the pending list with its figure.
