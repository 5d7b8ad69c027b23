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

Every net that serves more than one device row runs on a Metal4 spur down the periphery, so an amplifier's tail or output crosses several rows of other nets. The periphery must be drawn with each amplifier and each latch in one compact group, local wires on Metal1 and Metal2. Section 7 does so, and section 8 puts the result in the array benches.

## 7 The light column

The column of sections 3 and 4 put every row's tracks above its tallest gate contact, gave each net shared by two rows a Metal4 spur, and drew each latch and each amplifier in three rows. The column drawn now keeps the floorplan of section 3 but packs every row tighter, as follows.

- A row's tracks are placed anywhere over its devices, with no grid, and a riser runs up or down from its device to its track. Tracks keep 210 nm clear of the stacked pads, whose Metal3 is a 380 nm square at the via.
- Two devices of one group with equal widths are drawn on one diffusion, with no contact on a node shared by those two alone (the latches' and the write driver's series stacks) and one contact on a shared supply. The latches' internal nodes set_m, reset_m, q_m and qb_m are no longer wires.
- Each latch takes two rows, one NMOS and one PMOS. The amplifiers' cores stand next to the input pairs and their detectors next to the latches, in the order QR, QA, QN, detectors, cores from the bottom.
- The devices of a row follow their shared nets, and the PMOS row follows the NMOS row it serves. Each Metal4 spur stands near its net's risers and as far from other verticals as the slots allow.
- A control net (LD_CMP, LD_RD, SET, SA_PRE_N) runs from side to side in the first row that uses it only, and reaches its other rows over a spur. Control tracks are packed last in a row, away from the stacked pads.
- The write driver's and the line loads' output stacks share one NMOS and one PMOS row, each device turned to land on its line where that lands it sooner. The tie of a row that starts on the lines is placed last, in a gap.
- Rows below the lines spread their tracks at 0.64 um, rows under the lines keep 0.44 um.
- The shields stand 1.0 um from the lines. The lines are 200 nm wide under the periphery, and over the array BL is 550 nm, REF_AND 730 nm and REF_NOR 540 nm wide, which brings the four within 0.6 fF of each other. TBL is 520 nm wide over its whole length.

### 7.1 Measurements behind the choices

On an intermediate column with the shields 0.8 um from the lines, leaving out the three inner shields took BL from 28.7 to 23.8 fF, so the shields carry less than a fifth of a line's wiring. Moving them to 1.0 um on the same column took BL from 28.7 to 27.4 fF and REF_AND from 24.4 to 21.1 fF, and the cell's pull-down pair then fitted its row, so the row pitch fell from 4.04 to 3.67 um. With all four lines 200 nm wide at 1.0 um, BL carried 25.2 fF, of which 10.9 fF was to VSS (shields, rails, substrate and VSS tracks), 4.5 fF to the sixteen wordlines and 3.6 fF to the cell nodes q. The rest is spread over the periphery nets that the line crosses.

The Metal3 pads of the line stacks were first drawn 720 by 200 nm across the tracks' direction. Square pads of the same area took 1.7 fF off each line and 0.3 fF off each wordline.

A wider block was drawn at 14.0 and 16.4 um. The amplifier and latch nets of the table below then added up to 208 and 225 fF, against 198 fF at 11.60 um, since the rows spread out rather than shrink in number. The block therefore stays 11.60 um wide.

### 7.2 Figures

The table below compares the narrow column of section 4 with the light column.

| Figure | Narrow, Metal4 | Light |
|---|---|---|
| Column width (um) | 11.60 | 11.60 |
| Column height (um) | 199.4 | 122.7 |
| Column area, signoff figure (um²) | 2313 | 1429 |
| Cell row pitch (um) | 5.61 | 3.88 |
| Line length (um) | 128.8 | 81.9 |
| Periphery under the lines (um) | 38.8 | 19.7 |
| Shield distance (um) | 0.8 | 1.0 |

Each net's wiring is given below, summed per net over every capacitor of the extracted netlist. Where a row gives several nets, the figures are listed in the order of the names.

| Net | Narrow, Metal4 (fF) | Light (fF) |
|---|---|---|
| BL, BLB, REF_AND, REF_NOR | 33.7, 33.5, 33.8, 33.6 | 25.5, 25.6, 26.0, 25.8 |
| TBL | 26.6 | 25.2 |
| Detector outputs and_one, and_zero, nor_one, nor_zero | 31.3, 29.6, 20.6, 15.4 | 9.0, 9.6, 5.0, 6.5 |
| Amplifier tails, AND and NOR | 18.3, 18.8 | 8.8, 8.3 |
| AND amplifier x_p, x_n | 15.1, 15.4 | 8.5, 8.7 |
| NOR amplifier x_p, x_n | 17.6, 17.6 | 7.7, 9.2 |
| Amplifier outputs and_one_n, and_zero_n, nor_one_n, nor_zero_n | 14.2, 12.8, 14.1, 13.9 | 9.8, 10.0, 7.3, 8.5 |
| QA set_n, reset_n, qb | 12.3, 13.5, 11.8 | 5.1, 5.3, 4.8 |
| QN set_n, reset_n, qb | 12.8, 13.5, 11.9 | 5.7, 5.9, 3.5 |
| QR set_n, reset_n, qb | 12.9, 13.6, 12.6 | 4.9, 5.3, 4.8 |
| LD_CMP, LD_RD | 20.2, 8.5 | 9.3, 5.2 |
| SET, SA_PRE_N, PRE_N | 9.5, 13.6, 10.4 | 2.9, 6.2, 6.3 |
| WE, WE_N, RWL (column) | 3.2, 3.2, 3.4 | 3.0, 3.1, 2.6 |
| RWL (timing column) | 10.0 | 7.5 |
| Wordlines WL0 to WL15 | 3.3 to 3.4 | 2.9 to 3.4 |
| Cell nodes q and qb | 7.2 to 9.0 | 5.3 to 7.1 |

The figures come from `signoff extract signoff/logram_core.toml column timing`, summing each capacitor of build/extracted/column.spice and build/extracted/timing.spice onto both of its nets, and the sizes from `python3 layout/core.py`. `signoff run signoff/logram_core.toml -j 2` reads SIGNOFF PASS (DRC, LVS, extraction, the write bench at five corners and the planted fault), `make layout` reports 0 on every rule of scripts/check_rules.py for both blocks and the tile, and the kit's KLayout deck reports no violation on build/gds/tile.gds.

The write delay on the extracted blocks is given below for both columns.

| core_write (ns) | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Narrow, Metal4 | 0.73 | 1.02 | 0.62 | 0.92 | 0.66 |
| Light | 0.65 | 0.89 | 0.55 | 0.80 | 0.59 |

The planted shield fault now moves the shield between BL and BLB 720 nm towards BLB, which is 200 nm wide over its whole length. A fault beside one of the widened lines would be caught by the wide-metal spacing rule of scripts/check_rules.py in `make layout` first, before the kit's deck could see it.

### 7.3 Open points

The amplifier and latch nets still carry 3.5 to 10 fF, against 2 to 4 fF wanted, and the lines 25.5 fF against 15 fF. Most of what is left on a latch or an amplifier net is the spur and the second track that join its NMOS and PMOS rows, and the coupling of tracks that run side by side over the width of a row. A latch drawn with its PMOS row turned over above its NMOS row, so that both share one set of tracks, was tried and dropped, since the Metal2 risers of two facing rows stand at nearly the same places and cross each other's paths for almost every shared net. That arrangement needs the risers of one of the two rows on another layer.

The bitlines are crossed by the cells' q and qb tracks on their way to the pull-downs, which stand to the right of REF_NOR, and BLB and REF_NOR carry 2 to 4 fF more than BL and REF_AND for it. The lighter lines are widened to match, so every line carries the heaviest one's wiring. The reference path's pull-downs no longer fit beside its access devices and take a row of their own under the lines (1.7 um).

## 8 The light column in the array

Both drawn blocks now replace their schematics in every bench of signoff/logram.toml that places them, and the top level carries no estimated wire. A bench with fewer than 16 columns adds the columns it leaves out through circuits/wires.sp, whose figures per column are those of section 7.2 (wordlines 3.2 fF, RWL 2.6, PRE_N 6.3, SA_PRE_N 6.2, SET 2.9, WE 3.0, WE_N 3.1, LD_CMP 9.3, LD_RD 5.2): 16 columns in the decoder bench, 15 in the write bench and 14 in the disturb bench. The middle columns below compare the schematic figures of the CI run of 05c14bb with `signoff sim signoff/logram.toml BENCH --corner CORNER` on the light column, before the wordline driver's output PMOS went to 4.5 um (note 'Wordlines rise late at slow and hot with the drawn row wiring'); the last column is the CI run of b74bdf5 on a clean clone, after that change.

| Figure | Schematic, typ | Extracted, typ | Extracted, typ, CI run of b74bdf5 |
|---|---|---|---|
| macro: wrong bits | 0 | 0 | 0 |
| one-cell drop at SET, compute and read (mV) | 381, 393 | 379, 379 | 396, 396 |
| separation at SET, pulled and unpulled line, compute (mV) | 176, 242 | 184, 192 | 194, 197 |
| separation at SET, pulled and unpulled line, read (mV) | | 183, 197 | 193, 202 |
| lowest one-cell line after SET, compute (mV) | 420 | 488 | 465 |
| write_far (ns) | 0.336 | 0.688 | 0.675 |
| disturb: victim's high node, least of 30 samples (mV) | | 1050 | not run at typ |
| disturb: wordline fall after SET, 30 samples (ps) | | 162 to 172 | not run at typ |
| standby at fast (uA) | 1.395 | 1.390 | 1.400 |
| lp_current (uA) | 3.87 | 6.18 | 6.23 |

The unpulled line's separation falls by 50 mV and now sits near half the one-cell drop, as the reference's ratio of 0.50 gives; the schematic's larger figure has not been traced. The low-power current is the row that the drawn wiring breaks; the note 'Low-power current above the limit' gives its split and the attempts made on it.

## 9 The amplifier tiles

Each sense amplifier, with its detectors and the latches that it writes, is now drawn as one tile of rows placed by hand at fixed coordinates, in place of the row placer's spread over many Metal3 tracks and Metal4 spurs. From the bottom, a tile holds one row for each latch (QR and QA on the AND amplifier, QN on the NOR amplifier), a row with the detectors and the output precharge, a row with the latch core and the x node precharge, and the row of the input pair with its tail device. The AND tile stands under the NOR tile, so the four lines run down over the NOR tile to the AND pair and keep equal lengths. The NOR tile's detector and core rows are moved 1.6 um right, towards its pair, which keeps their well 0.68 um from the column's side (note 'Amplifier tile well at the column side').

The input pair is one diffusion of two 2.0/0.35 um halves, mirrored about their shared tail contact, with a dummy of the same size at each end at equal distances from the axis. Each pair lands one gate on its bitline (BL at 3.3 um, BLB at 5.3 um) and reaches its reference line over 1.2 um of Metal3.

The nets of a tile (x_p, x_n, tail, the amplifier and detector outputs, q and qb) run on Metal1 tracks in a channel over the row that they leave, and every device reaches them on a Metal2 riser, up from the row below or down from the row above. The control nets keep their Metal3 tracks from side to side and their Metal4 spurs, and the supplies reach the rails on Metal3, as in the rest of the column.

### 9.1 Figures

The table below compares each net's wiring on the light column of section 7.2 with the tiles. The figures come from `signoff extract signoff/logram_core.toml column timing` on commit ac64623, summing each capacitor onto both of its nets. The latch's set and reset nodes no longer exist (note 'Low-power architecture of the drawn macro', section 1).

| Net | Light column (fF) | Tiles (fF) |
|---|---|---|
| AND amplifier x_p, x_n | 8.5, 8.7 | 3.4, 2.8 |
| NOR amplifier x_p, x_n | 7.7, 9.2 | 3.1, 2.5 |
| Amplifier tails, AND and NOR | 8.8, 8.3 | 1.6, 1.7 |
| Amplifier outputs and_one_n, and_zero_n, nor_one_n, nor_zero_n | 9.8, 10.0, 7.3, 8.5 | 5.9, 6.0, 5.7, 5.8 |
| Detector outputs and_one, and_zero, nor_one, nor_zero | 9.0, 9.6, 5.0, 6.5 | 4.4, 3.3, 3.2, 2.0 |
| Latch qb of QA, QN, QR | 4.8, 3.5, 4.8 | 5.4, 4.8, 4.8 |
| Latch outputs AND, NOR, RDATA | | 4.6, 3.9, 4.4 |
| LD_CMP, LD_RD | 9.3, 5.2 | 6.5, 2.1 |
| SET, SA_PRE_N, PRE_N | 2.9, 6.2, 6.3 | 4.7, 10.3, 6.3 |
| BL, BLB, REF_AND, REF_NOR | 25.5, 25.6, 26.0, 25.8 | 24.1, 25.6, 26.4, 26.5 |
| TBL | 25.2 | 27.6 |

The column is 105.16 um high (117.61 um before, as `make layout` prints), its signoff area figure 1225.7 um² (1370.1 um²), and the lines 91.75 um long, since they now run over the NOR tile. circuits/wires.sp carries the new control figures for the columns that a block bench leaves out.

The macro bench on the tiled column (`signoff sim signoff/logram.toml macro --corner typ`, commit ac64623) gives the figures below, against the CI run of b74bdf5 on the light column (section 8).

| Figure | Light column, b74bdf5 | Tiles, ac64623 |
|---|---|---|
| macro: wrong bits, compute_20ns, compute_15ns | 0 | 0, 0, 0 |
| one-cell drop at SET, compute and read (mV) | 396, 396 | 431, 437 |
| separation at SET, pulled and unpulled line, compute (mV) | 194, 197 | 221, 213 |
| separation at SET, pulled and unpulled line, read (mV) | 193, 202 | 223, 217 |
| lowest one-cell line after SET, compute (mV) | 465 | 508 |

The drop at SET rose by 35 mV, near the top of its 290 to 450 mV budget, since the heavier TBL delays SET. The disturb bench at slow (`signoff sim signoff/logram.toml disturb --corner slow`, commit ac64623, 30 samples) flips no cell, keeps the victim's high node at 935 mV or more and gives a wordline fall after SET of 235 to 266 ps (277 ps worst in the CI run of b74bdf5), but its drop at SET is 454 to 501 mV, above the budget.

### 9.2 Open points

The amplifier outputs and the latches' qb carry 4.8 to 6.0 fF, against 1 to 2 fF wanted: each of those nets joins devices at both ends of a row, because the PMOS group of a mixed row stands at its far end. SA_PRE_N and SET carry more than before, since they reach four and two rows of the tiles over spurs. BL now carries 2.3 fF less than REF_AND and BLB 1.0 fF less than REF_NOR; the line widths of section 7 were not tuned again. TBL is 2.4 fF heavier, because it follows the longer bitlines, and the drop at SET has only 13 to 19 mV left to its budget at typ and exceeds it at slow in the disturb bench. The slow and fast corners of the macro bench were not run.
