# Line load and width of the drawn column

## 1 Failure

The first drawn column (48.0 by 147.4 um) passed DRC and LVS, but its extracted bitline carried 135.9 fF of wiring capacitance and each reference line about 100 fF, against 9 fF assumed by the wire estimate of the schematic benches. The far-cell write of the write bench took 1.18 ns at typ on the extracted blocks, against 0.33 ns on the schematic.

The second column drew every access device upright under its own Metal2 line and brought the lines to 30 to 35 fF, but it was still 46.25 um wide. Across the 16 columns and the timing column a wordline would run 786 um, and its wire would take more charge than the access gates it drives, which the low-power current cannot carry.

## 2 Cause

In the first column every cell row reached the lines through Metal3 tracks of 10 to 15 um, packed at 0.44 um pitch beside the tracks of the other lines, and the shields stood only 0.22 um from the lines. In the second, the lines were on Metal2, so no device could stand under them unless it landed on them, and the cell's pull-downs and pull-ups and every periphery block were placed in one row each beside the lines, up to 35 um long.

## 3 Fix

Every vertical wire is now on Metal4: the four sensed lines, a VSS shield 0.8 um from each line on either side, the supply rails, and each net that more than one row of devices uses. Metal3 carries the horizontal tracks of each row and Metal2 only the risers from the devices to them, so devices can stand anywhere under the lines. A row that would pass the column's side continues in a new row, and devices wider than 1.0 um are folded into fingers.

Each cell row holds the cell's two access devices and one access junction of each reference line's load, upright under their lines with the drain contact at the foot and a via stack onto the line, and the cell's two pull-downs beside them. Two cell rows share one row of pull-ups. A periphery device whose drain or source is on a sensed line is moved along its row until that riser stands under the line and is stacked onto it, so the line needs no track there.

The periphery is stacked under the array in this order, from the array down:

| Rows | Contents |
|---|---|
| 1 | reference paths |
| 1 | precharge and equaliser |
| 4 | write driver, NMOS and PMOS output stacks, and the reference lines' driver junctions drawn as the same stacks |
| 2 | input pair of each sense amplifier, ABBA with a dummy at each end |
| 6 | rest of both sense amplifiers, with the output detectors |
| 9 | output latches QA, QN and QR |

Rows that use no sensed line are placed below the first one that does, and all four lines and their shields start at that row and end at the top of the column, so every line runs 128.8 um. The wordlines, RWL, PRE_N, SA_PRE_N, SET, WE, WE_N, LD_CMP and LD_RD run across the column on Metal3 from side to side, so neighbouring columns join them by abutment.

The lines nearer the cell's pull-downs are crossed by more of the cells' tracks. With all four lines 200 nm wide, BL carried 31.4 fF, BLB 32.0 fF, REF_AND 32.9 fF and REF_NOR 33.6 fF. The lighter lines are therefore drawn wider (BL 290 nm, BLB 260 nm, REF_AND 240 nm, REF_NOR 200 nm), which brings the four within 0.3 fF of each other.

The timing column has the same width and height. TBL runs over the same span as the bitlines, its detector and STOP latch start where the bitlines start, and the four replica paths stand at the heights of the access rows of cells 0 to 3.

## 4 Figures

The table below compares the three drawn columns. The first two were drawn from the circuits of their time, the third from the present ones (the detectors in the sense amplifier, 2.0/0.35 um input pair, lighter latches and precharge, no junctions on TBL).

| Figure | Schematic | First cut | Upright on Metal2 | Narrow, Metal4 |
|---|---|---|---|---|
| Column width (um) | | 48.0 | 46.25 | 11.60 |
| Column height (um) | | 147.4 | | 199.4 |
| Column area (um²) | | 7080 | 5390 | 2313 |
| Cell row pitch (um) | | | 3.80 | 5.61 |
| Wordline over 16 columns and the timing column (um) | | | 786 | 197 |
| Wordline wiring per column (fF) | | | | 3.3 |
| BL wiring (fF) | 9 (estimate) | 135.9 | 30.4 | 33.7 |
| BLB wiring (fF) | 9 (estimate) | 135.1 | 34.0 | 33.5 |
| REF_AND wiring (fF) | 9 (estimate) | 100.5 | 33.1 | 33.8 |
| REF_NOR wiring (fF) | 9 (estimate) | 98.4 | 34.5 | 33.6 |
| TBL wiring (fF) | 9 (estimate) | not drawn | 24.2 | 26.6 |
| Cell node q of row 15 (fF) | none | 7.0 | 8.6 | 8.3 |

The wiring figures were read from build/extracted/column.spice and build/extracted/timing.spice after `signoff extract signoff/logram_core.toml column timing`, summing the Magic capacitances of each net. Sizes come from `python3 layout/core.py`, the area from the figures of `signoff run signoff/logram_core.toml -j 2`.

The write delay of the narrow column is given below at every corner. The extracted figures come from `signoff run signoff/logram_core.toml -j 2` (SIGNOFF PASS), the schematic ones from `signoff sim signoff/logram_core.toml write --corner typ,slow --schematic`.

| core_write (ns) | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Schematic | 0.34 | 0.45 | | | |
| Extracted | 0.73 | 1.02 | 0.62 | 0.92 | 0.66 |

All five corners are within the 2.0 ns limit. `make layout` also reports 0 for LU.b and the wide-metal spacing rules on both blocks and on build/gds/tile.gds, which abuts two columns between two timing columns. The tile also passes the kit's KLayout deck with no violation (`klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd input=build/gds/tile.gds -rd topcell=tile -rd thr=1`, which writes its report beside the GDS), since every well that ends within NW.b of a side is run to it and the timing column's tracks keep clear of the side where the column's control tracks end.

## 5 Open points

TBL carries 7 fF less wiring than a bitline, since it runs over the same span but has no junctions of its own. Its crossing therefore moves against the bitline, and must be judged in the macro bench once the extracted blocks replace the schematic there.

The write delay on the extracted column is twice the schematic's. The cell nodes carry 7 to 8 fF of wiring, of which 4 to 5 fF is coupling between q and qb, whose tracks run side by side from the access devices to the pull-downs and pull-ups. Packing the supply track between them halved that coupling but moved q beside the wordline, and the write delay did not change. The write bench also still adds the estimated 9 fF of each line on top of the extracted wiring.

RWL carries 10.0 fF in the timing column, where it reaches four rows, and 3.4 fF in each column. In the timing column it runs only as far as its devices, since the column's RWL track lies in the reference-path row and does not meet the timing column's replica rows.

The wire loads of the schematic macro stand well below the extracted ones: 9 fF for each line against 33.6 fF, and 10 fF for each wordline along all 16 columns against 3.3 fF in each column, or 53 fF in all. The macro bench was run once at typ on the earlier drawn blocks (`signoff sim` on a copy of the macro configuration that gives column and timing their layout keys) and reported no errors, with the estimated wire loads still in place on top of the extracted wiring. The extracted netlists are flat, so the bench's .ic lines and probes must name the cell nodes as xmac.xcol0.xc0_q in place of xmac.xcol0.xc0.q once the drawn blocks are simulated in the macro.

## 6 The drawn blocks in the array

A copy of the project, with the narrow column as it was drawn before its line widths were trimmed, was run with both drawn blocks in the macro configuration (layout keys for column and timing, the leaf cells taken from their own files, the top level's estimated wire loads removed, and the bench's .ic lines and probes named as in the flat extracted netlists). The macro bench at typ read 0 wrong bits, with a one-cell drop at SET of 444 mV in a compute and 432 mV in a read, and separations of 235 mV (pulled line) and 196 mV (unpulled). The low-power current bench at typ read 8.72 uA, against 3.87 uA on the schematic, with 3.31 pC per operation in the start window, 4.23 pC in the wordline window and 0.88 pC at the closing edge.

The lines are not the main cause. Summed per net from the extracted column, the amplifier and latch nets carry the wiring listed below, against 2 to 4 fF of their own devices each. Each of these nets switches in every compute, so their wiring adds about twice the whole schematic periphery's charge.

| Net (per column) | Wiring and coupling (fF) |
|---|---|
| detector outputs and_one, and_zero, nor_one, nor_zero | 31.3, 29.6, 20.6, 15.4 |
| amplifier tails | 18.3, 18.8 |
| amplifier nodes x_p, x_n | 15.1 to 17.6 |
| amplifier outputs | 12.8 to 14.2 |
| latch set_n, reset_n, qb | 11.8 to 13.6 |
| LD_CMP in one column | 20.2 |

Every net that serves more than one device row runs on a Metal4 spur down the periphery, so an amplifier's tail or output crosses several rows of other nets. The periphery must be drawn with each amplifier and each latch in one compact group, local wires on Metal1 and Metal2, before the drawn column can replace the schematic in the array benches. Until then the array benches stay on the schematic, and the drawn blocks are signed off on the write bench alone (signoff/logram_core.toml).
