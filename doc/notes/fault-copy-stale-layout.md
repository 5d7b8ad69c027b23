# Planted write fault not caught once the column was drawn

## Failure

In the clean-clone CI run of 5688775 the planted fault write_enable_phase (the true bitline's NMOS enable on WE_N in place of WE, in circuits/write_driver.sp) was not caught: the copy's run ended in an LVS mismatch and an ngspice syntax error at a `.ic v(xcol.xc0_q)` line, where the row write_far was meant to fail.

## Cause

Since the column is drawn, every bench of signoff/logram.toml that places it simulates the column's extraction, and layout/core.py draws the column from the device lines of circuits/*.sp. The fault's copy received the patched netlist but kept the GDS built before the patch, so LVS compared a patched schematic with an unpatched layout, and the write bench never simulated the patched driver.

## Fix

The fault entry gives `build = "make layout"`, so the copy redraws the column from the patched netlist before its run. `signoff run signoff/logram.toml --only faults` then passed (1 of 1, after `make build` in the working tree), and the fault was caught in the clean-clone CI runs of b74bdf5 and 68873b1. A standalone faults run in a working tree needs `make build` first; without it every array bench stops at the missing GDS and sequencer netlist, and signoff reports that write_far fails without the fault too.
