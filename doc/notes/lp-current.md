# Low-power current above the limit

## Failure

The low-power current bench (computes at one per microsecond, 4 MHz clock, results toggling, synthesised sequencer) read 11.8 uA at the typical corner, then 5.0 uA once SET no longer overlapped the amplifier precharge (see the note 'SET held into the next precharge'). The specification allows 4 uA, the plan budgets 3.0 uA, and the stretch row asks for 2 uA.

## Cause

A split of the first whole-macro run by block group gave 5.01 pC per operation: sequencer 1.03, row decoder and wordline drivers 1.02, sense amplifiers 0.90, line precharge 0.71, control buffers 0.51, output latches 0.48, timing column 0.33, cells, reference paths and write drivers 0.03. Every group was above its budget. The wordlines stayed up long after the replica had crossed, the input pair's kickback pulled every line 0.4 to 0.6 V further when SET fired, the local STOP lines drove 5.6 um of gate in each of 17 drivers, each of three latches per column had its own detectors and wide load gates, and the backstop's kit delay cells toggled in every operation.

## Attempts

Each attempt below was measured with the low-power current bench at typ (`signoff sim signoff/logram.toml lp_current --corner typ`) on the schematic with estimated wire loads. The first three were made side by side from the same starting point, so each figure is that change alone.

| Attempt | Change | lp_current |
|---|---|---|
| 1 | timing column: TBL without dummy junctions, RWL without dummy gates, long-channel backstop (note 'One-cell drop at SET above its budget') | 4.74 uA |
| 2 | periphery: half-area input pair, one detector pair per amplifier, lighter latches, smaller control drivers, longer precharge devices (note 'Periphery charge and leakage above budget') | 4.48 uA |
| 3 | wordline driver with STOP on a small input NOR, lighter STOP inverters, two-bit held operation code in the sequencer | 4.69 uA |
| 1 to 3 together | | 3.87 uA |

The charge of one operation after attempts 1 to 3 was split by giving each group its own supply in a copy of the bench's deck, integrated over two operations. The copy's total equals the bench's figure.

| Group | First run (pC) | After attempts 1 to 3 (pC) | Budget (pC) |
|---|---|---|---|
| sequencer | 1.03 | 0.90 | 0.60 |
| row decoder and wordline drivers | 1.02 | 0.80 | 0.60 |
| sense amplifiers, detectors included | 0.90 | 0.77 | 0.70 |
| line precharge | 0.71 | 0.59 | 0.50 |
| control buffers | 0.51 | 0.37 | 0.20 |
| output latches | 0.48 | 0.26 | 0.25 |
| timing column, TBL's precharge included | 0.33 | 0.16 | 0.15 |
| cells, reference paths, write drivers | 0.03 | 0.02 | 0.03 |
| total | 5.01 | 3.87 | 3.03 |

By window, an operation now takes 1.59 pC at its first edge and precharge, 1.59 pC in the wordline phase, 0.40 pC at the closing edge and 0.29 pC over the idle rest of the microsecond, which the bench prints as q_start_pc, q_wordline_pc, q_close_pc and q_idle_pc.

## Fix

The row is met on the schematic at 3.87 uA. The plan's 3.0 uA budget and the stretch row's 2 uA are not: the sequencer, the decoder and the control buffers are furthest above their budgets, and the stretch row stays printed as missed. The drawn column is not yet in this bench, and its periphery's wiring would more than double the figure (note 'Line capacitance of the first drawn column', section 6).
