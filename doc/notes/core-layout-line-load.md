# Line capacitance of the first drawn column

## Failure

The first drawn column (48.0 by 147.4 um) passed DRC and LVS, but its extracted bitline carried 135.9 fF of wiring capacitance and each reference line about 100 fF, against 9 fF assumed by the wire estimate of the schematic benches. The far-cell write of the write bench took 1.18 ns at the typical corner on the extracted blocks, against 0.33 ns on the schematic.

| Figure at typ | Schematic | First cut | As drawn now |
|---|---|---|---|
| BL wiring (fF) | 9 (estimate) | 135.9 | 30.4 |
| BLB wiring (fF) | 9 (estimate) | 135.1 | 34.0 |
| REF_AND wiring (fF) | 9 (estimate) | 100.5 | 33.1 |
| REF_NOR wiring (fF) | 9 (estimate) | 98.4 | 34.5 |
| TBL wiring (fF) | 9 (estimate) | not drawn | 24.2 |
| Cell node q of row 15 (fF) | none | 7.0 | 8.6 |
| core_write delay (ns) | 0.33 | 1.18 | 0.70 |
| Column area (um²) | | 7080 | 5390 |

The figures were read from build/extracted/column.spice and build/extracted/timing.spice after `signoff extract signoff/logram_core.toml column timing`, summing the Magic capacitances of each net. The delays come from `signoff sim signoff/logram_core.toml write --corner typ`, with `--schematic` for the schematic figure.

## Cause

Every cell row reached the lines through Metal3 tracks that ran from the Metal2 lines, at the left of the block, across the row to the access devices. Each line thus carried 16 tracks of 10 to 15 um, packed at 0.44 um pitch beside the tracks of the other lines, and the lines coupled to each other through them (BL to REF_AND 11.2 fF, BL to BLB 7.8 fF). The shields also stood only 0.22 um from the lines.

## Fix

The access devices of the cells, of the reference line loads and of the reference paths are drawn alike, upright under their own line, with the drain contact and a via directly on the line, so no track is needed. Each source is run out on Metal1 to a riser, and each gate on poly to a contact, where the riser stands at least 1.3 um from any line (the cell's q, qb and WL risers stand together between the shields of BL and BLB). Every line has a VSS shield 0.8 um from its centre on either side, and in the periphery the tracks of BL, BLB, REF_AND, REF_NOR and TBL each get a row of their own with an empty row between them. The lines also end at the last block that uses them. The write delay is now 0.70 ns at typ and 0.95 ns at slow, within the 2.0 ns limit at all five corners (`signoff run signoff/logram_core.toml`).

## Open points

REF_AND still carries 2.7 fF more wiring than BL (REF_NOR 0.5 fF more than BLB), from the periphery tracks to its extra loads, and TBL carries 6 fF less than BL (24.2 fF), although its 20 rows are drawn at the column's row pitch. Magic also gives the shorted junction device of each line load (XWJ, source and drain on the line) the source area and perimeter of the whole line (as = 4.14 um², ps = 41.4 um) in place of its own 0.48 um², so the extracted reference lines carry more junction capacitance than the drawn devices do. Both differences move the reference and replica timing against the bitline and must be judged in the macro benches once the extracted column replaces the schematic there.

## Macro bench on the drawn blocks

The macro bench was run once at typ with both extracted blocks in place of the schematic (`signoff sim` on a copy of signoff/logram.toml that gives column and timing their layout keys, and a copy of benches/macro.sp). The estimated wire loads of circuits/wires.sp were still in the macro, so each line carried its 9 fF estimate on top of its extracted wiring. The table below compares its figures with the schematic run of the README.

| Figure at typ | Schematic | Drawn blocks |
|---|---|---|
| errors, read and write | 0 | 0 |
| errors, compute | 0 | 0 |
| one-cell drop at SET (mV) | 548 | 612 |
| separation of a line pulled by one cell (mV) | 340 | 381 |
| separation of an unpulled line (mV) | 231 | 194 |

The bench's .ic lines and probes name the cell nodes through the hierarchy (v(xmac.xcol0.xc0.q)), but the extracted column is flat, with the node named xc0_q. ngspice stops on such an .ic, so the copy of the bench names xmac.xcol0.xc0_q, and the bench generator must do the same once the drawn blocks are simulated in the macro.
