# Logram

Logram is a 16-word by 16-bit SRAM macro for IHP SG13G2 that computes the bitwise AND and NOR of two stored words in one access. It serves as the address correlator of a sensor-node wake-up radio, where its figure of merit is the supply current in low-power mode at one million operations per second. Two rows are activated together on the same bitline pair: the true bitline stays high only where both cells hold 1 (AND), and the complement bitline stays high only where both hold 0 (NOR). Each line is compared with a reference line that a half-strength copy of the cell's read path discharges, so a line pulled by no cell reads high and a line pulled by one or two cells reads low. A plain read is the same access with one row.

Every block uses sg13_lv devices on one supply of 1.08 to 1.32 V, from 0 to 70 C. The circuits are hand-written SPICE. The only logic is the sequencer, written in SystemVerilog, synthesised to sg13g2 standard cells and simulated as transistors with the rest of the macro. It is also placed and routed by the kit's stock OpenROAD flow, and the low-power and standby benches simulate that routed netlist with its wire capacitance. A real-number SystemVerilog model of the macro (model/) runs the same sequencer and predicts the separations at SET and the energy of each operation.

The macro's blocks are shown below. Blocks marked [drawn] are simulated from their extracted layout, and the others from their schematics with estimated wire loads (section 1).

```
        ADDR_A ADDR_B  WDATA        OP MODE RST_N CLK
           |     |       |           |   |    |    |
           |     |       |     +-----v---v----v----v------------------+
           |     |       |     | sequencer (routed standard cells)   |
           |     |       |     | OP and MODE capture, count, latch   |
           |     |       |     | clock gate: PRE_N WL_EN RWL_EN WE   |
           |     |       |     | CMP SENSE LD_CMP LD_RD READY        |
           |     |       |     +--+---------------+---------------+--+
           |     |       |        | control drivers, SA_PRE_N =   |
  +--------v-----v----+  |        | RWL_EN or SET                 |
  | row decoder A, B  |  +--------|------------v---+     +--------v-----+
  | gated predecode,  | WL[15:0]  | column 0..15  |     | timing column |
  | WL drivers, RWL   |==========>| [drawn]       |     | [drawn]       |
  | driver, local     | RWL       | cells, lines, |     | TBL, 4 replica|
  | STOP lines        |==========>| 2 sense amps, |     | paths, gated  |
  +--------^----------+           | 3 latches     |     | detector,     |
           |  STOP                +------+--------+     | backstop      |
           +---------------------------- | -------------+--+-----------+
                                  SET    |  <---------------+
                           AND[15:0] NOR[15:0] RDATA[15:0]
```

## 1 Design

The datasheet (doc/datasheet.rst) gives the block diagram, the pins, the operation in both modes and the electrical characteristics. A timing bitline with four replica read paths stands in for the array: when it crosses its detector's threshold, the detector fires SET in the 32 sense amplifiers and sets the STOP latch, which ends the wordlines. A delay chain started by RWL_EN does both if the replica does not.

The blocks are listed below, one subcircuit to a file under circuits/.

| Block | File | Contents |
|---|---|---|
| bitcell | bitcell.sp | 6T cell, access 0.30/1.20 um, pull-down 0.90/0.13 um, pull-up 0.15/0.50 um |
| ref_path | ref_path.sp | the cell's read path at half width, gate on RWL |
| line_load | line_load.sp | a bitline's sixteen access junctions and the write driver's output stacks held off, for the reference lines |
| precharge | precharge.sp | PMOS precharge of BL, BLB, REF_AND, REF_NOR and a BL-BLB equaliser |
| write_driver | write_driver.sp | two tri-state inverters enabled by stacked WE and WE_N devices |
| sense_amp | sense_amp.sp | input-decoupled latch amplifier: lines on the gates of a 2.8/0.25 um pair, weak SET tail, outputs and internal nodes precharged to VDD whenever no read or compute wordline or SET is up, minimum-size output detectors |
| out_latch | out_latch.sp | result latch: weak cross-coupled inverter pair written by two NMOS stacks, each a detector output in series with the LD_CMP or LD_RD level |
| column | column.sp | 16 cells, two reference lines, precharge, write driver, SA_AND, SA_NOR and latches for AND, NOR and RDATA |
| replica_path, replica_control, timing | replica_path.sp, replica_control.sp, timing.sp | timing bitline with no dummy load, four replica paths, gated detector, STOP latch |
| backstop | backstop.sp | three inverters from RWL_EN whose minimum-width NMOS are near the access device's length, and a NOR with RWL_EN |
| wl_driver, row_decoder | wl_driver.sp, row_decoder.sp | NAND predecode and decode for ports A and B on the buffered WLG, dual-row enable by CMP, local STOP lines driven only in the groups that hold a selected row, wordline drivers whose small input NOR takes STOP |
| logram | logram.sp | the macro: sequencer, control drivers, decoder, timing column and 16 columns |
| sequencer | rtl/sequencer.sv | OP and MODE capture, count, outputs, clock gate |
| flow | flow/, scripts/flow.sh | the sequencer through the kit's stock OpenROAD flow, both clocks, slow and fast corners |
| model | model/ | real-number model of the macro, one module per block; its own description is model/README.md |

The table below says how each part of the macro is simulated.

| Part | View in the benches | Wiring |
|---|---|---|
| column, timing column | extracted from the drawn layout | extracted |
| sequencer | routed netlist of the stock flow (lp_current, standby), synthesised netlist elsewhere | extracted by the flow in the routed netlist |
| row decoder, wordline drivers, control drivers | schematic (circuits/row_decoder.sp, circuits/logram.sp) | estimated: predecode lines, WLG, local STOP lines, STOP_N and SET_N, at 0.47 fF/um where packed and 0.27 fF/um beside one neighbour, from the kit's extraction rules |

A block bench that holds fewer than the 16 columns adds the drawn column's own wiring of the columns it leaves out (circuits/wires.sp, from the column's extraction). The row decoder and the top level are regular, so scripts/gen_netlists.py types them out; the other subcircuits are hand-written.

The column and the timing column are drawn by layout/core.py, which reads the device sizes from the same files and writes build/gds/column.gds and build/gds/timing.gds (`make layout`, part of the build). Both blocks are 11.6 um wide, with the periphery stacked under the array in rows of that width. Every access device of a cell, a reference load or a replica path is drawn upright under its own Metal4 line (BL, BLB, REF_AND, REF_NOR or TBL) with its drain stacked onto the line, every line has a VSS shield 1.0 um to either side, and the devices of each row reach their Metal3 tracks through Metal2 risers. The control nets and wordlines cross the column from side to side on Metal3, so the columns of the array join them by abutment. signoff/logram_core.toml holds both blocks to the kit's DRC deck and to LVS against the schematic, and runs the write bench on their extracted netlists. scripts/check_rules.py then measures LU.b and the wide-metal spacing rules on the GDS. Views of both blocks, cut into slices set side by side, are in doc/column.png and doc/timing.png (`make pictures`). Every bench that places the column or the timing column simulates its extracted netlist, the macro benches included, so the array's figures carry the drawn wiring.

## 2 Results

The table below holds every row of the two sign-off configurations as the CI run of 2026-12-25 measured them (`bash .ci/run` on a clean clone of commit 3a2397d, 4,502 s on 8 cores, with up to two other simulations on the machine in its first 25 minutes; `signoff run signoff/logram.toml`, verdict SIGNOFF OPEN with lp_current the one open row, and `signoff run signoff/logram_core.toml`, verdict SIGNOFF PASS). The datasheet (doc/datasheet.rst) gives the electrical characteristics from the same run. Least, typical and greatest are taken over the row's corners, and over its 30 fixed-seed samples at each corner for the mismatch rows (sense_offset gives the sigma, which this run took at typ only; the note on the amplifier's tail gives all five corners). Every bench that places the column or the timing column simulates their extracted netlists, with the decoder, wordline drivers and the sequencer from their netlists (the routed sequencer with its wire capacitance in lp_current and standby, the synthesised one elsewhere); the run labels such a bench 'schematic', so the Netlist column also names the extracted blocks that the bench's own netlist in the run folder holds. model_agreement compares the behavioural model with the extracted blocks. The offset bench simulates the amplifier alone, from its schematic; 'configured' marks the ratio bench, which simulates the cell's and the reference path's schematics that the configuration includes, and the command benches of the sequencer (its bench around the model and the reset test, on the RTL and the routed gates) and of the flow; core_write is the write bench in signoff/logram_core.toml on the extracted column and timing column. The rows of signoff/logram.toml are printed by scripts/results_table.py from that run's spec/values.csv (`make results`), and the core_write row is taken from the core run's own spec/values.csv.

| Row | Limit | Least | Typical | Greatest | Unit | Netlist | State |
|---|---|---|---|---|---|---|---|
| function_typ | at most 0 | 0 | 0 | 0 | bits | schematic with extracted column and timing | met |
| function | at most 0 | 0 | 0 | 0 | bits | schematic with extracted column and timing | met |
| compute_20ns | at most 0 | 0 | 0 | 0 | bits | schematic with extracted column and timing | met |
| write_far | at most 2 | 0.5602 | 0.7067 | 1.074 | ns | schematic with extracted column and timing | met |
| sense_offset | at most 15 | 11.14 | 11.14 | 11.14 | mV | schematic | met |
| no_flip | at most 0 | 0 |  | 0 | cells | schematic with extracted column and timing | met |
| lp_current | at most 4 | 5.961 | 5.961 | 5.961 | uA | schematic with extracted column and timing | missed |
| standby | at most 1.5 | 1.41 |  | 1.41 | uA | schematic with extracted column and timing | met |
| model_agreement | at most 15 | 0.7771 | 2.895 | 5.611 | % | schematic with extracted column and timing | met |
| compute_15ns | at most 0 | 0 | 0 | 0 | bits | schematic with extracted column and timing | met (stretch) |
| lp_current_2ua | at most 2 | 5.961 | 5.961 | 5.961 | uA | schematic with extracted column and timing | missed (stretch) |
| sequencer_bench | at most 0 | 0 | 0 | 0 | checks | configured | met |
| sequencer_reset | at most 0 | 0 | 0 | 0 | outputs | configured | met |
| flow_routed | at most 0 | 0 | 0 | 0 | markers | configured | met |
| flow_setup | at least 0 | 1.337 | 1.337 | 1.337 | ns | configured | met |
| flow_hold | at least 0 | 0.1667 | 0.1667 | 0.1667 | ns | configured | met |
| decoder_map | at most 0 | 0 | 0 | 0 | lines | schematic | met |
| write_stop_clear | at most 0 | 0 | 0 | 0 | events | schematic with extracted column and timing | met |
| write_bench_computes | at most 0 | 0 | 0 | 0 | events | schematic with extracted column and timing | met |
| backstop_access | at most 0 | 0 |  | 0 | bits | schematic with extracted column and timing | met |
| reference_ratio | at least 0.45, at most 0.55 | 0.4778 | 0.5019 | 0.5218 |  | configured | met |
| core_write | at most 2 | 0.5648 | 0.6829 | 0.9743 | ns | extracted column and timing | met |

The last five rows of signoff/logram.toml are the project's own: the decoder map, STOP staying clear in a write, the computes around that write, accesses ended by the backstop alone, and the reference ratio. The one unmet row, lp_current, is on the pending list (section 6) with its recorded attempts. Other figures of the same run are given below, read from the benches' logs in the run folder: the macro bench's at its five corners without mismatch (a fast compute of rows 14 and 15, and a fast read of row 14), and the disturb bench's worst sample at each of its four corners, as a range over those corners.

| Figure | Least | Typical | Greatest | Unit | Bench |
|---|---|---|---|---|---|
| one-cell drop at SET, compute | 397 | 444 | 484 | mV | macro |
| one-cell drop at SET, read | 404 | 453 | 488 | mV | macro |
| separation of a line pulled by one cell from its reference at SET, compute | 192 | 226 | 258 | mV | macro |
| separation of a line pulled by one cell from its reference at SET, read | 196 | 230 | 259 | mV | macro |
| separation of an unpulled line from its reference at SET, compute | 194 | 216 | 233 | mV | macro |
| separation of an unpulled line from its reference at SET, read | 198 | 222 | 238 | mV | macro |
| lowest one-cell line after SET, compute | 321 | 424 | 557 | mV | macro |
| separation at SET, worst of 30 samples | 173 | | 271 | mV | disturb |
| victim cell's high node, worst of 30 samples | 900 | | 1154 | mV | disturb |
| backstop behind the detector, worst of 30 samples | 202 | | 418 | ps | disturb |
| wordline fall after SET, worst of 30 samples | 175 | | 430 | ps | disturb |

## 3 Use

The macro bench at the typical corner (writes, reads and computes in both modes; about 24 minutes of wall time at typ in the CI run of section 2, on a loaded machine):

```
make sim BENCH=macro CORNER=typ
```

The whole check that CI runs (build, tests, `signoff run` on signoff/logram.toml and signoff/logram_core.toml, open items):

```
bash .ci/run
```

`.ci/run` installs the Python packages the tests use and calls `make check`, which is the project's test command. Other benches run the same way as the macro bench (BENCH is one of macro, write, offset, disturb, backstop, lp_current, standby, ratio, decoder, agreement, sequencer, flow).

The shortest bench of each block runs at the crossings of the supply and temperature ranges that the sign-off corners leave out (ss at 1.08 V and 70 C, ff at 1.08 V and 70 C, ff at 1.32 V and 0 C) with the command below, outside CI. It writes doc/crossings.rst, which holds the last run's table.

```
make crossings
```

The datasheet's plots are drawn again from a sign-off run folder with the command below, outside CI; it runs that run's own decks again (about 17 minutes of one core, most of it the low-power deck with its supply split by block group). The sense amplifier's noise estimate is `make noise`.

```
make plots RUN=build/signoff/logram NAME="CI run of COMMIT"
```

The behavioural model runs with the sequencer's RTL in Icarus Verilog; its use and parameters are described in model/README.md.

## 4 Tools

The project needs the tools below, all on PATH, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at its corners and holds each figure to its limit; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with the kit's OSDI models | all transistor benches, with KLU |
| Yosys with read_slang | synthesis of the sequencer to sg13g2 cells |
| Icarus Verilog | the sequencer's reset test and its bench around the model, on the RTL and on the routed gates |
| OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow), OpenROAD with OpenSTA | place and route of the sequencer, and the flow bench's timing |
| Python 3 with pytest, NumPy and gdstk | netlist and bench generators, sizing tables, the drawn core, the agreement bench, tests |
| Matplotlib | the datasheet's plots (`make plots`, outside CI) |
| KLayout's Python module ($PYTHON_EXE) | the project's rule checks and the layout views |
| GNU Make, Git | build and drift checks of the generated netlists |

## 5 Ports and operation

The pins, the phases of an operation in each mode and the rules the host must keep are given in the datasheet, sections 4 and 5.

## 6 Open items

Every limit not yet met and every part not yet built is listed, with its reason and best figure, in signoff/pending, which CI prints after the sign-off. Design failures met so far, with their causes and fixes, are kept in doc/notes/, and the review of the plan in doc/design_review.rst.
