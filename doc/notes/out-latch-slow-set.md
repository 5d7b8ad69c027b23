# Output latch too slow at the slow corner

## Cause

The first cut used skewed NOR detectors feeding a NOR SR latch. A falling one_n first pulled qb low, and q then rose through two series PMOS into the next gate and 10 fF of wire. At the slow corner q did not reach VDD/2 within the bench's 1 ns window after SET, and with the latch and detector devices widened it still took 0.92 to 0.96 ns, against a budget of 1 ns from SET to the output latch.

## Fix

The latch was rebuilt as a NAND SR latch with active-low set and reset. Each amplifier output drives a detector inverter with a 0.6 um NMOS and a 0.3 um PMOS, which switches near 0.4 V, so the common dip of both outputs during the decision does not reach it. A NAND with load gates the detector output, and set_n pulls q up through a single 0.8 um PMOS. The load inverter is no longer needed, so the cell grew from 18 to 20 transistors.

## Result

SET to q at VDD/2 for a 60 mV input is 0.84 ns at most over 30 seeds at the slow corner, and 0.47 ns at the typical corner.

## Latch written by two NMOS stacks

The NAND latch and its load gates were replaced by a cross-coupled inverter pair written by two NMOS stacks, each a detector output in series with the load signal, on q and on qb (note 'Low-power architecture of the drawn macro', section 1). The stack on q is 0.8 um wide, so that it pulls q under the feedback inverter's threshold against the output PMOS at sf, and the feedback inverter's PMOS is 0.50 um long. The output PMOS was first 0.50/0.13 um, and the standby bench then read 1.445 uA at the fast corner, 25 nA above the 1.420 uA of the NAND latch, since that device leaks 1.5 nA while q is low. At 0.60/0.20 um it leaks 0.44 nA, and the standby bench reads 1.392 uA (`signoff sim signoff/logram.toml standby --corner fast`, commit eaeebf3). A change of the load signal while both detectors are low reaches only the stacks' middle nodes, so LD_CMP and LD_RD may be pulses or levels. The detectors went to minimum width at the same time.

The offset bench loads one latch with its load held high and holds another with it low, and gives the following for a 60 mV input over 30 mismatch samples (`signoff sim signoff/logram.toml offset --corner CORNER`, commit eaeebf3).

| Corner | SET to q at VDD/2 (ps) | Offset sigma (mV) |
|---|---|---|
| typ | 449 to 505 | 9.36 |
| slow | 726 to 834 | 7.86 |
| sf | 557 to 632 | 8.11 |

The bench writes q high only. A deck run by hand outside the project (one amplifier with a loading and a holding latch, the load as a pulse and as a level, inputs of 30 mV, no mismatch) wrote q low from SET in 0.85 ns at slow and 0.73 ns at sf with the 0.50/0.13 um output PMOS (0.84 and 0.67 ns at 0.60/0.20 um), against 1.05 ns for the NAND latch at slow in the same deck, and the holding latch kept its state at every corner. With the load as a pulse that fell 0.8 ns after SET, the write of q low at slow was lost, because the stack must hold q low until qb has risen through the long feedback PMOS. A load pulse must therefore stay high for at least 1 ns after SET at slow. LD_CMP and LD_RD end with WL_EN, at the end of the wordline phase, and as levels they do not end at all, but the margin at slow in the fast mode has not been simulated. The macro bench checks both directions in the array.
