# Bench thresholds compared against a vector

## Cause

The first macro bench compared each sampled output with `vdd/2` inside the `.control` block. There `vdd` is not the parameter but the node voltage vector of the whole run, so each comparison was made against a vector, and the error count did not follow the outputs.

## Fix

Every bench now measures the supply once as a scalar (`meas tran vsup find v(vdd) at=1n`, with `v(vdd)` saved) and compares against `vsup/2`. Decks that only need a fixed threshold take it from `.csparam vhalf={vdd/2}`.
