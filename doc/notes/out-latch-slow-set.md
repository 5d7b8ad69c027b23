# Output latch too slow at the slow corner

## Cause

The first cut used skewed NOR detectors feeding a NOR SR latch. A falling one_n first pulled qb low, and q then rose through two series PMOS into the next gate and 10 fF of wire. At the slow corner q did not reach VDD/2 within the bench's 1 ns window after SET, and with the latch and detector devices widened it still took 0.92 to 0.96 ns, against a budget of 1 ns from SET to the output latch.

## Fix

The latch was rebuilt as a NAND SR latch with active-low set and reset. Each amplifier output drives a detector inverter with a 0.6 um NMOS and a 0.3 um PMOS, which switches near 0.4 V, so the common dip of both outputs during the decision does not reach it. A NAND with load gates the detector output, and set_n pulls q up through a single 0.8 um PMOS. The load inverter is no longer needed, so the cell grew from 18 to 20 transistors.

## Result

SET to q at VDD/2 for a 60 mV input is 0.84 ns at most over 30 seeds at the slow corner, and 0.47 ns at the typical corner.
