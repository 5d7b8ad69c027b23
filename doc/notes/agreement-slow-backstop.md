# Agreement decks too short at the slow corner

## Failure

At the slow corner the agreement bench stopped twice: the lines deck never saw the bitline restored to 99% of VDD, and the timing deck never saw the backstop fire.

## Cause

Both decks ended with the typical corner's timing in mind. At slow the precharge takes longer than 1.3 ns to restore a line from 0.2 V, and the backstop fires more than 2.9 ns after RWL_EN.

## Fix

The lines deck runs to 4 ns, and the timing deck holds the enables to 4.5 ns and runs to 4.6 ns. The bench fails rather than falling back on a default when a figure is missing.
