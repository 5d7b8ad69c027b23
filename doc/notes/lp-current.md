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

The row is met on the schematic at 3.87 uA. The plan's 3.0 uA budget and the stretch row's 2 uA are not: the sequencer, the decoder and the control buffers are furthest above their budgets, and the stretch row stays printed as missed. The drawn column was not yet in this bench; it is now, and the section below gives its figure.

## The drawn column in the array

### Failure

With the extracted column and timing column in every bench that places them, the low-power current bench reads 6.18 uA at typ, against 3.87 uA on the schematic with estimated wires. By window an operation takes 2.58 pC at its first edge and precharge, 2.67 pC in the wordline phase, 0.64 pC at the closing edge and 0.28 pC idle (`signoff sim signoff/logram.toml lp_current --corner typ`, the figures the bench prints).

### Cause

A copy of the bench's deck, with the sixteen columns and the timing column each on a supply of their own and run to the end of the second operation, split one operation's 5.93 pC (idle left out) as follows: columns 3.25 pC (2.04 at the first edge and precharge, 0.95 in the wordline phase, 0.26 at the close), timing column 0.28 pC, and the rest of the macro on the main supply 2.40 pC (sequencer, decoder and wordline drivers, and the control drivers, which now carry the drawn control wiring). The schematic's column groups (amplifiers, line precharge, latches, cells) took 1.64 pC, so the drawn column adds 1.6 pC and its control nets about 0.3 pC more on the main supply.

The copy also saved every net of column 0. Summing each extracted capacitor's charge over its rising voltage, the lines take the most: the two-cell line 30 fC, the reference lines 16 and 14 fC, and the unpulled line 11 fC. Every line, pulled or not, falls a further 230 to 360 mV after SET: on the unpulled line, which no cell pulls, this is the input pair's kickback alone, 271 mV, which the next precharge pays back on all four lines. The amplifier nets follow (detector outputs 2 to 15 fC, amplifier outputs 7 to 14 fC, x nodes 8 to 9 fC and tails 7 fC each), then LD_CMP 14 fC, SA_PRE_N 11 fC and PRE_N 9 fC. Each figure counts a coupling capacitor on both of its nets, so the sum (306 fC) is above the column's whole measured charge, devices included (203 fC), and serves only to rank the nets.

### Attempts on the drawn column

Each attempt was run with the low-power current bench at typ on the extracted blocks.

| Attempt | Change | lp_current |
|---|---|---|
| 1 | narrow column, amplifier and latch nets on Metal4 spurs (note 'Line load and width of the drawn column', section 6) | 8.72 uA |
| 2 | light column: compact rows, latches in two rows, square pads, shields 1.0 um from the lines (same note, section 7) | 6.18 uA |
| 3 | light column with the amplifiers' input pair 1.5/0.35 um in place of 2.0/0.35 um, to cut the kickback | 6.11 uA |
| 4 | result latch as a weak inverter pair written by two NMOS stacks, minimum-size detectors, column still drawn by the row placer (circuits of commit 9355692, routed sequencer) | 6.37 uA |
| 5 | attempt 4 with each amplifier, its detectors and its latches in a hand-placed tile (commit 39c8494, note 'Line load and width of the drawn column', section 9) | 6.01 uA |

Attempts 4 and 5 were run with `signoff sim signoff/logram.toml lp_current --corner typ`, with the sequencer as it stands on that commit (LD_CMP and LD_RD still pulses). By window, attempt 4 took 2.55, 2.99, 0.51 and 0.32 pC and attempt 5 took 2.30, 2.92, 0.47 and 0.32 pC (q_start_pc, q_wordline_pc, q_close_pc, q_idle_pc). The new latch alone saved nothing measurable against the 6.38 uA of the same sequencer, and the tiles saved 0.36 pC an operation, nearly all of it in the first window, where the amplifiers' internal nodes are precharged. The amplifier and latch nets lost about 85 fF of summed wiring a column (section 9.1 of that note), but each figure counts a coupling capacitor on both of its nets and most of those nets do not switch in every operation, so the saving is well below that sum times VDD. The split by block of attempt 5 has not been run. After attempt 5 the latch's output PMOS went to 0.60/0.20 um, for standby, and the NOR tile's detector and core rows moved 0.4 um left; the bench was not run again on those commits.

Attempt 3 took 0.07 pC off the start window and raised the offset sigma at typ from 9.31 to 10.35 mV (`signoff sim signoff/logram.toml offset --corner typ`, 30 samples), so the charge it saves is about a hundredth of the gap for a tenth more offset. It was not kept, and the pair stays 2.0/0.35 um.

### State

The row stays missed and is on the pending list. After the wordline driver's output PMOS went to 4.5 um for the drawn row wiring (note 'Wordlines rise late at slow and hot with the drawn row wiring'), the CI run of b74bdf5 on a clean clone read 6.23 uA at typ, with windows of 2.60, 2.70, 0.64 and 0.28 pC; against 6.18 uA before it, 0.05 pC more an operation. What is left of the gap to 4 uA (2.2 pC an operation) is spread over the lines (about 1.1 pC, of which the kickback is half), the amplifier and latch wiring (about 1 pC) and the control wiring (about 0.3 pC), so no single size closes it. The kickback charge is the input pair's channel charge, which only a smaller pair cuts, against the offset. The next steps are a lighter line (the lines carry 25.5 fF of wiring against 15 fF wanted) and amplifiers and latches drawn with their NMOS and PMOS rows on one set of tracks (same note, section 7.3). With the routed sequencer and its 105 fF of wire in place of the synthesised netlist, the CI run of 6a510be read 6.38 uA (note 'Routed sequencer raised the standby and low-power current'). The split of that run's deck by block group is drawn in the datasheet, section 7.

## Periphery for the low-power architecture

### Change

The sequencer, the control drivers and the decoder were changed for sections 2 to 4 of the note 'Low-power architecture of the drawn macro', with the amplifier and latch tile still the earlier one.

| Block | Change |
|---|---|
| sequencer | OP and MODE behind their own clock gate, open only in the ready phase; the count steps on every gated edge; HALF held clear by the count outside the precharge phase; LD_CMP and LD_RD the held codes; no clock tree (39 cells, 95 fF of wire) |
| control drivers | SA_PRE_N from an sg13g2_or2_1 of the sequencer's release and SET beside the SET driver, so the amplifiers rest precharged between operations; LD_CMP and LD_RD on sg13g2_buf_1 as levels |
| decoder | local STOP lines driven only in the groups that hold a selected row, RWL's STOP through an equal gate; the buffered WLG kept (note 'Gated predecode too slow at the slow corner') |
| wires | estimated wires on the predecode lines, WLG, the local STOP lines, STOP_N and SET_N |

### Result

The low-power current bench at typ (`signoff sim signoff/logram.toml lp_current --corner typ`, commit a04ac52) read 6.261 uA, against 6.38 uA in the CI run of 3a309b3. The windows of one operation are given below.

| Window | 6.23 uA run of b74bdf5 (pC) | This run (pC) |
|---|---|---|
| first edge and precharge | 2.60 | 1.715 |
| wordlines | 2.70 | 2.645 |
| closing edge | 0.64 | 1.695 |
| idle | 0.28 | 0.206 |

The amplifiers' precharge moved from the first window to the closing one, because SA_PRE_N now falls once SET has fallen.

A copy of the same deck with each block group on its own supply (the split of `make plots`, run alone on the bench's folder) gave the charge of one operation below. Its total equals the bench's 6.261 uA.

| Group | CI run of 3a309b3 (pC) | This run (pC) | Budget (pC) |
|---|---|---|---|
| sequencer | 1.06 | 0.851 | 0.45 |
| control drivers | 0.79 | 0.571 | 0.40 |
| decoder and wordline drivers | 0.96 | 1.165 | 0.65 |
| timing column | 0.28 | 0.312 | 0.20 |
| 16 columns | 3.29 | 3.362 | 1.61 |

The sequencer and the control drivers fell by 0.21 and 0.22 pC, short of their budgets. The decoder rose by 0.21 pC. It now carries the estimated wires of its predecode lines, WLG and STOP_N, which the address changes of every operation in this bench charge, and its wordlines stay up longer after SET (note 'Wordlines fall late after SET'). The row stays missed, and the figure does not yet hold the redrawn amplifier and latch tile.

## The low-power change built whole

### Attempts

The tile of the amplifiers and latches and the new periphery were joined, and the amplifier was then resized for the offset at VDD-0.1 V (note 'Sense amplifier tail and pair for the offset at VDD-0.1 V'). Each attempt below was run with `signoff sim signoff/logram.toml lp_current --corner typ`, and the windows are q_start_pc, q_wordline_pc, q_close_pc and q_idle_pc.

| Attempt | Change | lp_current | Windows (pC) |
|---|---|---|---|
| 6 | periphery alone: sequencer clocking, SA_PRE_N from RWL_EN or SET, LD levels, gated local STOP, estimated wires (commit a04ac52) | 6.261 uA | 1.715, 2.645, 1.695, 0.206 |
| 7 | attempts 5 and 6 together (merge of commit eaeebf3 and a04ac52) | 5.786 uA | 1.761, 2.685, 1.145, 0.194 |
| 8 | attempt 7 with the amplifier's pair 2.80/0.25 um and tail 0.40/0.50 um, and the faster backstop (CI run of commit 3a2397d) | 5.961 uA | 1.759, 2.796, 1.206, 0.199 |

### Cause of the shortfall

The change was expected to reach 3.6 pC an operation and reached 5.8 pC, and 6.0 pC once the amplifier was resized for its offset, whose wider pair and longer decision added 0.11 pC to the wordline window and 0.06 pC to the closing edge. The tile saved 0.36 pC against about 1.3 pC expected, because the amplifier outputs (5.7 to 6.0 fF), the latches' qb (4.8 to 5.4 fF) and the control nets SA_PRE_N (10.3 fF) and SET (4.7 fF) kept most of their wire, and the lines grew to 91.8 um over the taller tiles. The periphery saved 0.12 pC against 1.25 pC expected, because the decoder rose by 0.21 pC once its predecode lines, WLG and STOP_N carried their estimated wire, and the gated low predecode lines that were to save the sixteen row gates saved nothing in a compute (note 'Gated predecode too slow at the slow corner'). The wordline window, 2.69 pC, did not move in any attempt. It holds the two wordlines and RWL, the decoder's address changes, SET and the 32 decisions.

### Next steps

The split of attempt 7 by net was not taken: the split deck (`make split`) stalled in its operating point on the new latch. The next levers, in order of size, are the wordline window (a split of its 2.69 pC by net first), the lines' loss below ground at SET, and the amplifier outputs and qb nets on the tile.
