# Bench run time set by the output step

## Cause

ngspice caps its internal step at the print step of `tran` unless a maximum step is given. The macro bench spans 2.2 us, most of it in 250 ns low-power counts, and ran with a 200 ps print step, so it took at least 11,000 time points. At about 0.35 s of CPU per time point for the whole macro that is more than an hour at one corner. The standby bench (10 ns over 50 us) and the low-power current bench (1 ns over 3.75 us) had the same fault.

## Fix

Each long bench gives `tran` a fourth argument, the maximum step: 2 ns for the macro, 5 ns for the low-power current and 500 ns for standby. The error control still shortens the step at every edge and at every PWL breakpoint of the sources, so the fast-mode part of the macro bench runs at the same steps as before.
