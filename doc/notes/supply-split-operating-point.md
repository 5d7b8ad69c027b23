# Split-supply copy of the low-power deck slow to start

## Failure

The charge plot is drawn from a copy of the low-power current deck at typ in which every block group has its own rail, fed from VDD through a zero-volt ammeter. With the 16 columns also split inside (lines and precharge, amplifiers, latches, cells, wiring capacitance), dynamic gmin stepping failed at the operating point, with singular-matrix warnings at xmac.sense, and ngspice went on through true gmin and source stepping. The operating point alone took about 10 minutes of one core, and the run was stopped unfinished after 95 minutes, against 10 minutes for the deck as CI ran it.

## Cause

Inside the extracted column every device and coupling capacitor on vdd was moved to the rail of its group, wells included. Electrically nothing changed, but the different matrix made dynamic gmin stepping fail. With the ammeters only at the macro's own instances (sequencer, control drivers, decoder, timing column, columns), dynamic gmin stepping converged as it does in the original deck.

## Fix

scripts/plots.py keeps each column whole on one rail, and the split inside the columns was removed from it. That copy took 950 s of CPU and printed the run's figures to within 0.02%, so the columns' charge is given as one group. The copy is held to the figures that the run printed, within 0.5%, and the parts must sum to VDD's charge within 2%.
