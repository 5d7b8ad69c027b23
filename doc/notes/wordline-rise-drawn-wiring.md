# Wordlines rise late at slow and hot with the drawn row wiring

## Failure

With the drawn column's own wiring on each row (3.2 fF a column, 51 fF along 16 columns, in place of the earlier 10 fF estimate), the decoder bench at ss, 1.08 V, 70 C read 39 wrong lines: every selected wordline and RWL stood at 0.53 to 0.57 V at its sample, 1 ns after WL_EN, against a threshold of half the supply (`python3 scripts/crossings.py --jobs 3`, the crossing table's decoder row). At the sign-off slow corner (ss, 1.08 V, 0 C) the same bench passed with the selected lines at 0.57 to 0.58 V, 35 mV above the threshold.

## Cause

A copy of that run, with every node saved, put the half-supply crossings of row 0 at: WL_EN 2.11 ns, WLG 2.28 ns, the row's NAND output 2.38 ns, the driver's NOR 2.49 ns, its inverter 2.60 ns, and the wordline 3.01 ns. The output PMOS (3.0/0.20 um) took 0.41 ns of the 0.90 ns to lift 32 access gates and the row wiring. Doubling the inverter's NMOS moved the wordline by 20 ps only.

## Fix

The output PMOS of wl_driver is 4.5/0.20 um. In the same copy the selected line stands at 0.71 V at its sample (0.54 V before; 0.66 V with 4.0 um and 0.75 V with 5.0 um). The added width leaks 0.77 nA for each driver at the fast corner (a DC run of 1.5 um at ff, 1.32 V, 70 C), 13 nA for the 17 drivers against 110 nA left under the standby limit. The RWL driver is the same subcircuit, so the replica still tracks the data rows.
