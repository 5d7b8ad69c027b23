..
   design_review.rst  findings of the plan's review and their cover

Design review
=============

1 Findings of the first review
------------------------------

The plan was reviewed before any design work by reading and arithmetic. The table below keeps each finding with its failing case, its severity, the fix, the test or run that covers it, and its result now. 'The CI run' in sections 1 to 6 is the clean-clone run of commit 6a510be, and in sections 7 and 8 the clean-clone run of commit 3a2397d that the README names. Both runs have the extracted column and timing column in every bench that places them, and other figures name their run. Every cover of sections 1 to 6 that is a row of the sign-off configurations was met again in the run of 3a2397d, except lp_current. Figures marked nominal come from runs without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
     - Result now
   * - R1
     - The timing bitline is lighter than a bitline, so the one-cell drop at STOP is 60 to 110 mV and the separation at SET falls below 90 mV at slow.
     - serious
     - The timing bitline carries a bitline's junctions (one line_load and one precharge device). The planned extra load (1.6 C_BL) was left out, because the delay from the detector to SET already adds more than the planned drop.
     - macro bench (``drop_mv``, ``sep_low_mv``, ``sep_high_mv``), disturb bench (``drop_mv``, ``separation_mv``) at every corner
     - The timing bitline now carries no dummy junctions (T1). In the CI run the macro bench's nominal drop is 354 to 429 mV (compute) and 357 to 428 mV (read) over the five corners, inside the 290 to 450 mV budget; with mismatch the disturb bench's drop reaches 471 mV at slow, recorded in section 3.
   * - R2
     - A reference path of twice the access length carries 0.55 to 0.72 of a cell's current.
     - serious
     - The reference path is the cell's read path at half width and the same lengths. The access is 0.30/1.20 um, because the half path at minimum length read 0.64 to 0.68.
     - ratio bench, row ``reference_ratio`` (0.45 to 0.55) at five corners
     - 0.478 to 0.522, met.
   * - R3
     - Cell and reference mismatch are missing from the separation budget, so 90 mV is only 4.4 sigma.
     - serious
     - Separation of at least 6 combined sigma (about 120 mV); one-cell drop 240 to 450 mV.
     - disturb bench, 30 samples at four corners, prints ``separation_mv``
     - At least 148 mV over 30 samples at each of slow, fast, sf and fs in the CI run (fast is the least), against the 120 mV floor; no_flip met.
   * - R4
     - A shared reference takes two SET kicks and both AND and NOR can read 1 on a mixed pair.
     - serious
     - Two reference lines per column (REF_AND, REF_NOR), each with one half path and one amplifier gate.
     - macro bench, row ``compute_20ns`` at five corners, mixed pairs in every group of four columns
     - 0 wrong bits at all five corners.
   * - R5
     - Coupling between neighbouring lines takes up to 63 mV of separation.
     - serious
     - VSS shields between adjacent lines in the drawn column.
     - extracted column in the macro bench
     - The drawn column has a VSS shield 1.0 um from each line on Metal4, and every array bench simulates it extracted. In the CI run the macro bench read 0 wrong bits at five corners, with nominal separations of 164 to 221 mV (pulled line) and 178 to 212 mV (unpulled line) in a compute.
   * - R6
     - Input registers and flop leakage put the sequencer over its power and standby budgets.
     - serious
     - Addresses and write data are held by the host and not registered; 8 flops and one clock gate.
     - lp_current and standby benches, on the routed sequencer since the flow landed
     - Standby met in the CI run, 1.420 uA at fast with the routed sequencer. Low-power current missed there at 6.38 uA on the extracted blocks with the routed sequencer (6.23 uA with the synthesised one in the CI run of b74bdf5) (3.87 uA on the schematic, where the sequencer took 0.91 pC against its 0.60 pC budget); listed, see V1.
   * - R7
     - A read after a compute overwrites NOR, and a compute overwrites RDATA.
     - serious
     - Three latches per column: AND and NOR loaded on computes, RDATA on reads.
     - macro bench checks every held output after each operation
     - 0 wrong bits at all five corners.
   * - R8
     - A floating timing bitline into a static gate draws 10 to 20 uA in standby.
     - serious
     - The STOP detector is a clocked inverter gated by RWL_EN.
     - standby bench, floating lines started at mid-rail, 50 us
     - The detector draws no static current; the standby total is 1.420 uA at fast in the CI run, met.
   * - R9
     - With an open replica path the wordlines stay up for a count and SET never fires.
     - serious
     - Backstop delay chain of four delay cells from RWL_EN; replica paths are stacks with tied gates.
     - disturb bench prints ``backstop_margin_ps`` at every corner and sample
     - At least 202 ps behind the detector over 30 samples at each of four corners in the CI run of commit 3a2397d, with the faster backstop of F3 (1,556 ps with the long-channel backstop of T5 in the CI run of 6a510be); no_flip, function and backstop_access met.
   * - R10
     - Without KLU the benches take about 106 minutes of CI.
     - serious
     - KLU, preloaded cells and latches, a maximum step given to every long transient.
     - CI wall time and the CPU time of each bench
     - The CI run took 27.0 minutes (1,621 s) on 8 cores and about 147 minutes of simulation, summed over its ngspice runs from each deck's writing to its log's last write and over its command benches (each run one thread): macro 56 (five corners), disturb 40 (120 samples), agreement 22 (five corners), low-power current 11.4, offset 10.3 (90 samples), decoder 4.6, standby 1.6, write 1.0; the sequencer and flow benches took seconds, and the flow itself 36 s of the build. The drawn core's configuration took 38 s of checks.
   * - R11
     - The stretch computes counted in the function figure would let a stretch row fail binding rows.
     - serious
     - Counted apart as ``compute_15ns_errors``.
     - macro bench
     - Met in the CI run: compute_15ns 0 bits at five corners, counted apart from the function rows.
   * - R12
     - A drawn column needs a locked limits file of its own name.
     - serious
     - Locked with the layout.
     - lock check of every run
     - The project holds signoff/logram_core.limits.toml; ``signoff lock`` passes in the working tree. In a clean clone the lock check of both configurations is not applicable, because the locked files lie outside the clone.
   * - L1
     - The floor on the lowest bitline belongs to the victim of a mixed pair.
     - lesser
     - The disturb bench prints the victim's lowest high node.
     - disturb bench ``victim_min_mv``
     - At least 934 mV over 30 samples at each of four corners in the CI run; no cell flipped.
   * - L2
     - The write budget equalled the specification's limit.
     - lesser
     - 1.5 ns at slow and sf on the schematic; WE rises only after PRE_N.
     - write bench, row ``write_far``
     - 0.56 to 0.96 ns over the five corners in the CI run, on the extracted column (0.28 to 0.45 ns on the schematic).
   * - L3
     - The precharge must restore 1.32 V at fast.
     - lesser
     - Precharge sized for a full swing in half a fast count.
     - macro bench at fast
     - 0 wrong bits at fast.

2 Cases of the second review
----------------------------

The second review worked four cases through the plan. Each is listed with what was run and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Fix
     - Cover and result
   * - 1
     - The backstop, started by WL_EN, ends a write wordline after about 0.7 ns, before the far cell is written.
     - The backstop starts from RWL_EN, which stays low in writes, so STOP can't be set during a write. The write bench contains the timing column and its STOP.
     - write bench prints ``stop_sets`` (row ``write_stop_clear``) and ``delay_ns``: 0 and 0.67 ns at typ in the CI run, on the extracted column.
   * - 2
     - A decoder fault such as swapped B address bits passes every bench that addresses rows 14 and 15 only.
     - A transistor bench of the row decoder alone steps all 16 addresses on each port with CMP low and high and compares all 16 wordlines and RWL.
     - decoder bench, row ``decoder_map`` at typ, slow and fast: 0 wrong lines at typ over 34 steps. The macro bench also computes on rows 3 and 9.
   * - 3
     - No bench writes in low-power mode.
     - After the mode change the macro bench writes the complement of row 14 in low-power mode, reads it back and computes with it, and counts its bits in ``errors``.
     - macro bench, rows ``function_typ`` and ``function``: 0 wrong bits at typ.
   * - 4
     - A host may change the address on the CLK edge that raises READY while the write wordline is still falling.
     - ADDR_A, ADDR_B and WDATA must be held until the falling CLK edge after the edge that raises READY (datasheet, section 5.2). The next operation's wordline starts a count after its own first edge.
     - The macro bench changes addresses and data 1 ns after the operation's first edge, before its wordlines rise. The sequencer's self-checking bench changes them on the falling edge after READY rises, and runs operations 3 counts apart with new addresses: 0 failures over 912 operations on the RTL and the routed gates in the CI run.

3 Budgets found wrong
---------------------

The following budgets of the plan were missed in the whole-macro runs. Each is given with its measured figure.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Quantity
     - Budget
     - Measured
     - Cause
   * - one-cell drop at SET
     - 240 to 450 mV
     - 548 mV, macro at typ
     - Most of the drop builds up between the timing bitline's crossing and SET; SET is now taken from the detector and RWL rises with the data wordlines, which brought it down from 679 mV.
   * - low-power current at 1e6 operations/s
     - 2.8 uA
     - 5.0 uA at typ
     - SET overlapped the amplifier precharge (11.8 uA before the fix); the amplifiers' internal nodes, the latches and the control lines take more than the plan allowed.
   * - standby at fast
     - 1.1 uA
     - 1.80 uA
     - long-channel NMOS leak more than short ones in this kit (0.3/1.2 um access about 2 nA at fast), and the output latches and wordline drivers use minimum-length PMOS.
   * - wordlines' fall after SET
     - 150 ps
     - 135 (fast), 156 (fs), 231 (sf) and 277 ps (slow), worst of 30 samples in the disturb bench on the extracted blocks, CI run of section 1
     - The decoder's whole STOP_N load and the drawn row wiring (note 'Wordlines fall late after SET'). The rows that the budget protects hold: no cell flipped, the victim's high node stays at least 934 mV and the separation at SET at least 148 mV in the same samples, so the sizes stay.
   * - one-cell drop at SET with mismatch
     - 290 to 450 mV
     - 409 to 471 mV over 30 samples at slow in the disturb bench (nominal 354 to 429 mV at five corners in the macro bench), CI run of section 1
     - The budget was set on nominal runs, and mismatch moves the replica's crossing. The lowest line stays at least 316 mV and no row fails on it.
   * - one-cell drop at SET, after the low-power change
     - 290 to 450 mV
     - 397 to 484 mV nominal at five corners in the macro bench, CI run of commit 3a2397d
     - The taller amplifier tiles put 91.8 um of line over them, and TBL grew from 25.2 to 27.6 fF, so SET comes later. The separations at SET rose with it (192 mV or more nominal, 173 mV or more over 30 samples), and no row fails on it.
   * - wordlines' fall after SET, after the low-power change
     - 150 ps
     - 175 to 430 ps, worst of 30 samples at four corners in the disturb bench, CI run of commit 3a2397d
     - The local STOP lines are now driven through a NOR2 of STOP_N and the group's select, and STOP_N carries its estimated wire. No cell flipped, and the victim's high node stays at least 900 mV.

4 Findings of the third review
------------------------------

The first whole-macro landing was read and run on a clean clone, and its low-power and standby decks were split by block group. The findings below were taken in order. Figures are from ``signoff sim`` runs of one bench at one corner on the schematic with estimated wire loads, unless the result names the CI run of section 1 or another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
     - Result now
   * - T1
     - The wordlines stay up 0.69 ns and SET rises 0.52 ns after them, so a one-cell line has fallen 553 mV at SET (590 mV in a read).
     - serious
     - The timing bitline carries no dummy junctions and RWL no dummy gates, so the replica crosses 200 ps earlier (note 'One-cell drop at SET above its budget').
     - macro bench prints the drop for a compute and a read; disturb bench at five corners and the crossings
     - Schematic, macro at typ: 381 mV (compute), 393 mV (read). Extracted, CI run: macro 354 to 429 mV (compute) and 357 to 428 mV (read) at five corners; disturb 341 to 471 mV over 30 samples at four corners; the crossings table (commit 6b7f04e) 333 to 405 mV.
   * - T2
     - SET's kickback pulls every line 400 to 580 mV further, below ground, and the amplifiers' precharge pays it back.
     - serious
     - Input pair 2.0/0.35 um in place of 4.0/0.35 um, smaller internal precharge devices.
     - offset row at three corners; macro bench ``bl_min_mv``
     - Schematic: kickback 214 to 222 mV at typ, lowest one-cell line 420 mV at typ. Extracted: kickback 271 mV on an unpulled line at typ (note 'Low-power current above the limit'); lowest one-cell line 382 (slow) to 573 mV (fast) in the CI run's macro bench and at least 316 mV in its disturb samples, none below ground. Offset sigma 7.8 to 11.4 mV.
   * - T3
     - STOP drives 5.6 um of gate in each of 17 drivers, 0.32 pC an operation.
     - serious
     - STOP acts on a small NOR at the driver's input (2.7 um a row), behind which two inverters drive the wordline; local STOP inverters are sg13g2_inv_2.
     - lp_current; disturb bench's victim margin
     - Schematic: decoder group 0.86 pC (1.02 before); 0.96 pC with the extracted blocks in the CI run's low-power deck split by group, above its 0.60 pC budget, and lp_current fails (pending). Victim's high node at least 934 mV over 30 samples at four corners in the CI run, met.
   * - T4
     - The sequencer takes 1.03 pC an operation.
     - serious
     - The one-hot operation flip-flops became a two-bit code held between operations (7 flip-flops).
     - lp_current, split by block group (``make plots``)
     - Missed: 0.91 pC on the schematic, and 1.06 pC for the routed sequencer with its wire in the CI run's low-power deck split by group, against the 0.60 pC budget. The row it feeds, lp_current, fails at 6.38 uA and is pending (section 5, V1).
   * - T5
     - The backstop's four delay cells toggle every operation, 0.16 pC.
     - lesser
     - Three minimum-width inverters at the access length, about 31 fC an operation.
     - disturb bench ``backstop_margin_ps``
     - The chain was shortened for F3: its NMOS are now 1.1 um long and its PMOS 0.13 um. At least 202 ps behind the detector over 30 samples at four corners in the CI run of commit 3a2397d. The crossings table (commit 6b7f04e) predates the change.
   * - T6
     - Standby at fast is set by the access devices, the decoder, the latches and the sequencer: 1.80 uA.
     - serious
     - Longer PMOS devices wherever a device only holds a level (latches, precharge, output stages), lighter latches and drivers, no dummy loads on TBL.
     - standby row at fast
     - 1.420 uA in the CI run, met.
   * - T7
     - A kind analog configuration fails for any listed block without a layout.
     - serious
     - signoff/logram_core.toml lists only the column and the timing column, each with its own leaf files; the write bench includes the wordline driver, precharge and write driver.
     - ``signoff run signoff/logram_core.toml`` in CI
     - Signed off in the CI run (SIGNOFF PASS).
   * - T8
     - A held OP repeats the operation, which the README did not say.
     - lesser
     - The datasheet's host rules (section 5.2) say so.
     - the sequencer's self-checking bench, row ``sequencer_bench``
     - The bench holds OP over two operations 80 times (RTL and routed gates together) and checks both results: 0 failures in the CI run.
   * - T9
     - A one-cell drop of 240 mV gives too little separation.
     - serious
     - Drop budgeted at 290 to 450 mV at every corner, reads included; wordlines fall within 0.15 ns of SET.
     - macro and disturb benches
     - Nominal drop in its band at five corners in the CI run (354 to 429 mV); with mismatch the slow samples reach 471 mV. Wordline fall after SET 135 to 277 ps in the CI run, above 0.15 ns (V4). Both budgets are recorded in section 3 with the rows that hold.
   * - T10
     - The decoder's budget was below its own wordlines, and moving STOP onto WLG adds 0.16 ns of fall.
     - serious
     - Budget 0.60 pC; STOP stays local and the fall got faster.
     - lp_current, split by block group (``make plots``); disturb victim margin
     - Missed: 0.86 pC on the schematic and 0.96 pC with the extracted blocks in the CI run's low-power deck split by group, against 0.60 pC; lp_current fails and is pending. Victim's high node at least 934 mV in the CI run, met.
   * - T11
     - The amplifier budget left nothing for the internal precharge.
     - serious
     - Budget 0.70 pC; the pair keeps its offset margin.
     - sense_offset at three corners; lp_current
     - 0.76 pC on the schematic; the CI run's split gives the amplifiers only inside the 16 columns' 3.29 pC, which is above their 1.48 pC of budgets, and lp_current fails (pending). sense_offset met in the CI run, 11.42 mV at worst, 3.6 mV in hand.
   * - T12
     - 256 cells leak at least 253 nA through their pull-downs.
     - serious
     - Cells budgeted at 550 nA; the other groups cut.
     - standby row at fast
     - Met, 1.420 uA in the CI run.
   * - T13
     - The sequencer's function needs at least 0.48 pC.
     - serious
     - Budget 0.60 pC; the stretch row needs a change of architecture.
     - lp_current
     - 1.06 pC for the routed sequencer in the CI run's split, above the 0.60 pC budget; lp_current fails at 6.38 uA (pending) and the stretch row is missed at the same figure, recorded in the note 'Low-power current above the limit'.
   * - T-L
     - Generated decks did not say so; the synthesis script named the kit's path; MODE's source had two points at 0; two detector pairs on one amplifier; 12 RWL dummy gates.
     - lesser
     - Each deck carries the line; the synthesis script is Tcl and reads PDK_ROOT; the generator merges a change at time 0; one detector pair inside the amplifier; the dummy gates are removed because they made RWL lag the wordlines by 53 ps.
     - ``make benches`` drift check; the macro bench; the decoder and disturb benches
     - Done.

5 Review of the changes for the low-power and standby rows
----------------------------------------------------------

The changes made for the third review's findings alter the timing column, the amplifier and latches, the wordline driver and the sequencer's operation register. They were reviewed by reading and arithmetic against the specification and the changed plan, before any extracted figure was in. The findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
     - Result now
   * - V1
     - Recomputed from the plan's split, the low-power current is about 4.1 uA on the schematic and at least 4.35 uA once the drawn lines' wiring is in.
     - serious
     - A second cut of the sequencer and the decoder; the drawn periphery's wiring kept out of the array until it is compact.
     - lp_current at typ on the schematic; the same bench with the extracted blocks
     - Schematic: 3.87 uA before the second cut. Extracted blocks: 8.72 uA on the first drawn column (note 'Line capacitance of the first drawn column', section 6), 6.18 uA on the light column and 6.23 uA in the CI run, after the wordline driver's wider output PMOS. Missed and listed; the three attempts are in the note 'Low-power current above the limit'.
   * - V2
     - With every other group on budget the standby total is 1,514 nA, and the new wordline driver adds two unstacked off devices per row.
     - serious
     - Standby measured after the changes, by group.
     - standby row at fast
     - 1.395 uA, met.
   * - V3
     - Extracted wiring (34 fF a line, 27 fF on TBL) may take the fast corner's drop below 290 mV or push the slow restore past half a fast count.
     - lesser
     - TBL drawn over the same span as the bitlines, with the same shields.
     - macro bench with the extracted blocks
     - Five corners with the extracted blocks in the CI run: one-cell drop at SET 354 (fast) to 429 mV (slow) in a compute and 357 to 428 mV in a read, inside the 290 to 450 mV band, and 0 wrong bits at every corner.
   * - V4
     - The wordlines fall 123 to 224 ps after SET, above the 150 ps budget.
     - lesser
     - A faster end of the wordline for the second cut of the decoder.
     - disturb bench at slow and fs, with the fall of each stage measured in a copy
     - Open: the disturb bench, with the decoder's whole STOP_N load and the extracted blocks, gives a worst ``wl_fall_ps`` of 135 (fast) to 277 ps (slow) in the CI run (115 to 238 ps on the schematic). Output stages of 6 to 8 um gave 146 to 164 ps in the lighter bench for about 0.05 pC an operation and a slower rise, so the sizes stay. The budget is recorded as measured in section 3.
   * - V5
     - The offset at fast (11.4 mV) leaves less than the plan's 6-sigma floor at a 290 mV drop.
     - lesser
     - The floor is judged on the measured separation, not the 0.42 ratio.
     - disturb bench with 30 samples at fast
     - Least separation 148 mV over 30 samples at fast on the extracted blocks in the CI run, against 68 mV for six of that corner's 11.4 mV offset sigma. The crossings table (extracted blocks, commit 6b7f04e) gives at least 144 mV without mismatch.
   * - V6
     - The low-power bench runs computes only, which is the best case for the held operation code.
     - lesser
     - A read and compute mix to be run beside it.
     - a mixed-programme copy of the low-power bench
     - 3.67 uA at typ with a read and a compute in turn (the operation code changes at every operation), against 3.87 uA for computes alone, so the bench's programme is the worse case. Run once with `signoff sim signoff/logram.toml lp_current --corner typ` on a copy whose generator alternates the two kinds; the copy is not kept.
   * - V7
     - Open points without a figure: SA_PRE_N on sg13g2_buf_1 against SET at slow, WE against PRE_N on the same edge, an open replica path at slow and fs, and reset in the middle of an operation.
     - lesser
     - SA_PRE_N keeps its own buffer; WE waits for PRE_N in the sequencer's output gate; reset ends an operation at once.
     - the macro bench at slow and sf (function, every corner), the sequencer's self-checking bench
     - Function rows met at five corners in the CI run, which covers SA_PRE_N against SET on transistors. The sequencer's bench runs without gate delays, on the RTL and the routed gates: it found WE never high while PRE_N is low a picosecond after any edge, and 30 resets in the middle of an operation left no control output wrong (0 failures in the CI run). A reset's zero-width glitches on PRE_N in the gates, while the count bits fall in turn, are not judged there. The timing of WE against PRE_N in transistors and an open replica path at slow and fs are not run.

6 Findings of the model, the sequencer's bench and the flow
------------------------------------------------------------

The behavioural model, the sequencer's self-checking bench and the stock flow changed no block's topology, the timing scheme or the sequencer's counts, so no further review of the plan was held. The faults that their first runs showed are listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
     - Result now
   * - M1
     - The first routed sequencer missed setup by 22 ps at the slow corner, on paths from the falling-edge flop HALF to the outputs under the 200 MHz clock (note 'Half-cycle paths from HALF failed setup in the flow').
     - serious
     - HALF stays low in fast mode, so its paths are declared false under the 200 MHz clock only and stay timed under the 4 MHz clock. The datasheet's host rules require the 4 MHz clock before a low-power operation is taken.
     - flow bench, rows ``flow_setup`` and ``flow_hold``; the sequencer's bench switches the clock before each change of mode
     - Setup slack 1.41 ns and hold slack 0.18 ns, worst of the slow and fast corners with the 5% derate, in the CI run; 0 routing and antenna markers.
   * - M2
     - The stock flow's first routed sequencer (56 cells, a sg13g2_buf_4 clock tree) put standby at 1.491 uA at fast, 9 nA inside the limit (note 'Routed sequencer raised the standby and low-power current').
     - serious
     - Area mapping, a sg13g2_buf_1 clock tree and no dummy load: 47 cells and 105 fF of wire.
     - standby row at fast; lp_current at typ, both on the routed netlist
     - Standby 1.420 uA, met; lp_current 6.384 uA, missed as before (6.233 uA with the synthesised netlist).
   * - M3
     - The model's first separations at SET were above the drawn column's, because the cells and half paths start later than the replica paths (note 'Model separation above the drawn column's').
     - serious
     - The start of each kind of path is measured in a read of the drawn column, and the line capacitance one line at a time.
     - agreement bench, row ``model_agreement`` at five corners
     - 2.9 to 6.1% in the runs of the model's description; see the README's results table for the CI run.
   * - M4
     - The model's first energy left out the row decoder, the sequencer and fifteen columns' load on the control drivers, and repeated the fast-mode figures in low-power mode (note 'Model energy below the macro's').
     - serious
     - The charge deck holds the sequencer, the decoder with its wordline drivers, the control drivers, the timing column and all 16 drawn columns, in both modes with their own slots.
     - agreement bench figures ``energy_*_pj`` and ``lp_current_model_ua`` at five corners
     - Predicted low-power current 6.36 uA at typ on the routed sequencer, against 6.38 uA on transistors.
   * - M5
     - A reset in the middle of an operation glitches PRE_N for zero time in the gate netlist while the count bits fall in turn, and an unknown cell makes the model's compute result unknown even against a 0.
     - lesser
     - The bench judges a control's level a picosecond after an event, and leaves compute bits with an unknown cell unjudged (note 'Sequencer bench failed the gate netlist after a reset').
     - the sequencer's self-checking bench
     - 0 failures over 30 resets on the RTL and the routed gates in the CI run.
   * - M6
     - RTL and transistors: a count starting in 010 or 101 stays off its ring, PRE_N low, WL_EN high, until reset.
     - serious
     - RST_N held low while the supply comes up.
     - no bench; datasheet sections 4 and 5.2
     - Documented; circuit unchanged.

7 Findings of the fourth review
-------------------------------

The drawn macro with the routed sequencer was read as built and run on a clean clone of commit 3a309b3. Its findings are listed below with their fix, cover and result in the CI run of commit 3a2397d.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
     - Result now
   * - F1
     - The model's SET time and the lines' start delays came from decks with the same drivers, rows and input pair as the compute that the model is judged on, so most of the one-cell drop was transistor data. The datasheet called the charge deck's transistor figure the model's prediction.
     - serious
     - The timing deck runs a compute of rows 3 and 9 and the read deck a read of row 9; the model is judged on rows 14 and 15. The datasheet calls the low-power figure a transistor figure carried through the model.
     - agreement bench, row ``model_agreement`` at five corners
     - 0.78 to 5.61% over the five corners in the CI run (2.90% at typ), against the 15% limit. The datasheet and the model's description call the charge deck's low-power figure a transistor figure carried through the model.
   * - F2
     - The undrawn periphery carried no wire: predecode lines, WLG, the local STOP and STOP_N lines and SET_N from the detector to its driver.
     - serious
     - Estimated wires on those nets in the generated top level and decoder, from the column pitch and the decoder's floorplan. The README names the drawn and the undrawn blocks.
     - lp_current, disturb (``wl_fall_ps``), decoder bench
     - Wires of 0.47 fF/um where packed and 0.27 fF/um beside one neighbour on those nets, from the kit's extraction rules. The decoder's share of the low-power charge rose by 0.21 pC (note 'Low-power current above the limit'), and the wordlines fall up to 430 ps after SET in the disturb bench (worst of 30 samples at four corners in the CI run), against 277 ps before the wires and the gated local STOP. This misses the plan's 150 ps budget and is recorded in the note 'Wordlines fall late after SET'.
   * - F3
     - No bench opened a replica path, so SET and STOP never came from the backstop.
     - serious
     - A bench of the far cell pair with the replica paths held off (their RWL tied low in the bench), at slow and fs with mismatch.
     - project row ``backstop_access``
     - Met in the CI run, 0 bits in every sample at slow and fs, after three recorded attempts on the backstop's sizes (note 'Accesses ended by the backstop alone give wrong results'): no wrong result and no flip, least separation at SET 276 mV (slow) and 252 mV (fs). The backstop stays 268 ps or more behind the detector over 30 samples at each of the disturb bench's four corners. At slow the last amplifier decided 0.22 ns before LD_CMP fell while the bench still pulsed LD_CMP. With the bench's SA_PRE_N and LD_CMP driven as in the macro, the row was met again at slow and fs (commit 6ab18e8).
   * - F4
     - A save line of the macro deck was written without its f-prefix, so column 15's cell nodes were never saved.
     - lesser
     - The f-prefix, and a test that no generated deck holds an unexpanded brace or placeholder.
     - tests/test_gen_benches.py
     - The test fails on a deck with an unexpanded brace or placeholder and passes on every generated deck in the CI run; column 15's cell nodes are saved.
   * - F5
     - write_stop_clear could not fail, because the write bench tied RWL_EN and SENSE low.
     - serious
     - The write bench takes every control from the synthesised sequencer over a compute, the write and a compute, and a row holds the computes' results and their STOP.
     - project row ``write_stop_clear``
     - Met at every corner in the CI run, with the controls from the synthesised sequencer. The row write_bench_computes holds the computes' results and their STOP, so a STOP that never sets or never clears fails it.
   * - F6
     - The offset row ran at three corners and at the lower common mode only, while an unpulled line decides near VDD-0.1 V.
     - serious
     - The row runs at every corner (locked limits copied again), and the bench bisects at VDD-0.1 V and VDD-0.3 V. The larger sigma goes under the row's name and the other is printed.
     - row ``sense_offset`` at five corners
     - The larger sigma is at VDD-0.1 V at every corner. The first run missed at fast (17.7 mV) and fs (16.9 mV); the amplifier's tail went to 0.40/0.50 um and its pair to 2.80/0.25 um (note 'Sense amplifier tail and pair for the offset at VDD-0.1 V'), which gave 13.38 (fast), 12.97 (fs), 11.14 (typ), 10.37 (sf) and 9.57 mV (slow) over 30 samples with ``signoff sim`` on commit 323784b. The CI run took the row at typ only, 11.14 mV, met.
   * - F7
     - The macro deck's reltol of 1e-3 rested on a comparison with an earlier design.
     - lesser
     - The comparison with 1e-4 repeated at slow on the present design (note 'Macro deck tolerance').
     - the note's runs
     - At slow on commit 40f46f9 the one-cell drop read 429.3 mV at 1e-3 against 424.7 mV at 1e-4, and the separations 1 to 2 mV wider, with no wrong bit in either and half the CPU time. The deck keeps 1e-3, and the separations it prints are read as up to 1% optimistic.
   * - F8
     - The disturb bench preset the result latches to the expected results, so a stuck output passed.
     - serious
     - The latches are preset to the opposite of every expected result.
     - row ``no_flip`` and the disturb bench's result checks
     - The disturb bench judges every result against latches preset to 1; no_flip and its result checks met at four corners over 30 samples each in the CI run.
   * - F9
     - The datasheet said that the decision never draws charge from the lines, while the kickback pulls every line about 276 mV.
     - lesser
     - The datasheet's description says what the kick does and what it costs.
     - datasheet, section 2
     - Done.
   * - F10
     - The low-power charge sat in the amplifiers, latches, control drivers, decoder and sequencer, not in the drop at SET.
     - serious
     - The change of section 8, reviewed before it was built.
     - row ``lp_current`` at typ
     - Missed: 5.96 uA at typ in the CI run, against 6.38 uA before (5.79 uA before the amplifier's resize for F6, attempt 7 of the note 'Low-power current above the limit'). The stretch row is printed missed, and the row stays on the pending list.

8 Review of the low-power change
--------------------------------

The change for F10 (amplifier and latch tile, the amplifiers resting precharged, result latches written by level, the sequencer's clocking, the control drivers and the decoder) was written as a note and reviewed against the specification and the plan alone, by working concrete cases through it. The note was then changed as listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
     - Result now
   * - L1
     - If the amplifiers' precharge starts while SET is still high, every amplifier conducts tens of microamps from VDD through the tail, and its outputs sag below the detectors' threshold. An overlap of 100 ps costs 0.05 pC an operation, 200 ps 0.2 pC.
     - serious
     - SA_PRE_N is RWL_EN or SET, made beside the SET driver, so the precharge starts only once SET has fallen. SET is gated by RWL_EN through the gated detector.
     - lp_current at typ, standby at fast after a compute, macro bench results at READY
     - Built as the fix says. Standby at fast 1.41 uA in the CI run, met, and the macro bench gives 0 wrong bits at five corners, so no result was lost at READY or before the next operation.
   * - L2
     - Internal nodes x resting at VDD less a threshold (0.5 to 1.1 V with corner and mode) raise the offset, at slow and VDD-0.1 V from 23 mV to 30 to 50 mV by the review's sizes.
     - serious
     - The x nodes stay precharged to VDD; only their wire is cut.
     - offset bench at both common modes and five corners
     - Built as the fix says. The offset is met at both common modes and five corners with the resized amplifier (F6).
   * - L3
     - A clock gate of one AND or OR gate, with OP asynchronous, gives runt edges, a stale half-count flop, a pass from 01 to 10 through 00, and a bad release of reset.
     - serious
     - The kit's latch clock gate stays on the raw clock, OP and MODE are loaded only on an accepted edge, and the half-count flop is cleared from the rising side.
     - sequencer bench (OP at random phases, resets at every count and both clock levels, idle gaps of 0, 1, 2 and 5, MODE both ways) on the RTL and the routed gates, reset test
     - Built as the fix says, with OP and MODE behind a second latch gate open only in the ready phase. 0 failures over 13,630 checks and 930 operations on the RTL and the routed gates, in the CI run, with 20 resets in the bench, and 48 resets with no unknown output and no edge failure in the reset test (``make test``).
   * - L4
     - The note's budget recomputes to about 3.64 pC: the lines' kick is the pair's channel charge, and what it costs is the charge lost below ground; the x nodes 0.30 to 0.43 pC; drivers at least 0.42 pC; decoder at least 0.69 pC.
     - lesser
     - The note's expected figures corrected, with nil margin; the lines' loss below ground named as the next lever.
     - lp_current at typ, split by part (``make split``)
     - The measured total is 5.8 pC, far above both figures; the shortfall is analysed in the note 'Low-power current above the limit'. The split by net (`make split`) stalled in its operating point on the new latch and was not taken.
   * - L5
     - RWL's path matched the wordlines in gate count but not in load, 122 ps late at ss (about 120 mV of drop), and a local STOP not driven for RWL leaves the half paths on, which empties the reference lines (about 0.8 pC).
     - lesser
     - A dummy predecode line with a predecode line's four loads on RWL's path, and RWL's STOP driven in every read and compute through a gate equal to a group's.
     - disturb bench at slow and sf, macro bench
     - The dummy predecode line was not built, because the buffered WLG was kept (note 'Gated predecode too slow at the slow corner'); RWL takes the same gates from WLG as a data row. The disturb bench prints RWL's skew against the wordlines: -39 to +9 ps at slow over 30 samples (commit 70b5d86). RWL's STOP is driven in every read and compute.

The review found no fault in the amplifier's memory of its last decision (under 0.1 mV with the outputs and x nodes precharged), in decisions at VDD-0.1 V, in standby with the amplifiers resting precharged (1.1 to 1.25 nA an amplifier against 4.1 nA holding a decision), or in the load levels once L1 is fixed.
