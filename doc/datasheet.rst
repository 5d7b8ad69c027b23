..
   datasheet.rst  Logram 16x16 logic-in-memory SRAM macro

Logram datasheet
================

1 Features
----------

- 16 words of 16 bits, 6T cells with pull-downs three times the access width, IHP SG13G2 sg13_lv devices.
- Bitwise AND and NOR of two stored words in one access, by activating two rows on the same bitline pair. A plain read is the same access with one row.
- Input-decoupled latch sense amplifiers: the lines drive only the gates of a 2.8/0.25 um input pair, a weak SET-enabled tail starts the decision, and the outputs precharge to VDD, so no isolation devices are needed.
- Each line is compared with its own reference line, which a half-strength copy of the cell's read path discharges.
- A timing bitline with four replica read paths fires SET and ends the wordlines. A delay chain from RWL_EN stands behind it.
- Fast mode at 200 MHz (20 ns operation) and low-power mode at 4 MHz (one operation per microsecond), selected by MODE for each operation.
- One supply of 1.08 to 1.32 V, 0 to 70 C.

2 Description
-------------

Logram is the address correlator of a sensor-node wake-up radio. A compute activates the rows at ADDR_A and ADDR_B together. The true bitline stays high only where both cells hold 1 (AND), and the complement bitline stays high only where both hold 0 (NOR). A line pulled by one or two cells falls below its reference line, which falls at half the slew of a line pulled by one cell, and an unpulled line stays above it. The separation of each line from its reference when SET fires is the design's main analog figure.

The sense amplifier is the technique that sets the design apart. Its input pair hangs on the lines by the gates only, and the latch's outputs are precharged to VDD between operations, so a line and its amplifier need no isolation devices and no DC current flows from a line into the amplifier. When SET fires, the pair's channels form under the gates and take their charge from the lines by the gate capacitance, so every line is kicked down once, an unpulled line included (about 276 mV at typ on commit 3a309b3, as the fourth review of the design measured it). The kick falls alike on a line and its reference, which drive equal devices of the pair, so it does not reverse the comparison. It costs charge, which the next precharge returns, and it takes a line pulled by two cells below ground, where the charge lost is not recovered. The lines are precharged and equalised only at the start of an operation and float between operations, so a macro that is idle draws only leakage.

3 Block diagram
---------------

The macro is shown below. The sequencer turns OP and MODE into the phases of one operation. The timing column stands in for the array: when its bitline crosses the detector's threshold, SET fires in the 32 sense amplifiers and STOP ends the wordlines.

::

            ADDR_A ADDR_B WDATA       OP MODE RST_N CLK
                 |     |    |           |   |    |    |
                 |     |    |     +-----v---v----v----v-------------------+
                 |     |    |     | sequencer: OP and MODE capture,       |
                 |     |    |     | Johnson count, PRE_N SA_PRE_N WL_EN   |
                 |     |    |     | RWL_EN WE CMP, clock gated when idle  |
                 |     |    |     +--+--------------+--------------+------+
   +-------------v-----v-+  |        |              |              |
   | row decoders A, B,  |  +--------|--------------v---+     +----v-------+
   | dual-row enable,    | WL[15:0]  | column 0 ... 15  |     | timing     |
   | WL drivers, RWL     |=========> | BL BLB REF_AND   |     | column:    |
   | driver loaded like  | RWL       | REF_NOR, cells,  |     | TBL with 4 |
   | a row               |=========> | half paths, pre- |     | paths,     |
   +---------^-----------+           | charge, write    |     | gated STOP |
             |                       | driver, 2 sense  |     | detector,  |
             |  STOP (ends WL, RWL)  | amps, 3 latches  |     | backstop   |
             +-----------------------+------+-----------+     +----+-------+
                                     SET    |                      |
                                     <------+----------------------+
                                 AND[15:0] NOR[15:0] RDATA[15:0]

4 Pins
------

The macro's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - 200 MHz in fast mode, 4 MHz in low-power mode
   * - MODE
     - input
     - 1 selects fast mode, 0 low-power mode, taken with OP
   * - RST_N
     - input
     - active-low asynchronous reset of the sequencer; hold it low while the supply comes up, and release it while OP is 00
   * - OP[1:0]
     - input
     - 00 idle, 01 read, 10 write, 11 compute; taken on a rising CLK edge while READY is high
   * - ADDR_A[3:0], ADDR_B[3:0]
     - input
     - row addresses; a read or a write uses ADDR_A, a compute both
   * - WDATA[15:0]
     - input
     - write data
   * - AND[15:0], NOR[15:0]
     - output
     - results of the last compute, held through reads and writes
   * - RDATA[15:0]
     - output
     - data of the last read, held through computes and writes
   * - READY
     - output
     - high while a new operation can be taken
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

5 Operation and timing
----------------------

5.1 Phases
~~~~~~~~~~

An operation starts on the rising CLK edge at which READY is high and OP is not 00. The sequencer steps a three-bit Johnson count, so every phase is the exclusive OR of two neighbouring bits and no decode can glitch. The clock is gated while the macro is idle. The phases in both modes are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Phase
     - Fast mode (5 ns count)
     - Low-power mode (250 ns count)
   * - line precharge and equalise (PRE_N low)
     - count 0
     - first half of count 0
   * - wordlines (WL_EN, and RWL_EN for reads and computes)
     - count 1, ended early by STOP
     - second half of count 0, ended early by STOP
   * - write wordline length
     - 1 count
     - half a count
   * - READY high, results held
     - from count 2
     - from count 1
   * - shortest spacing of operations
     - 3 counts (15 ns), 4 counts (20 ns) as specified
     - 2 counts, 4 counts (1 MHz) as specified

The sense amplifiers rest precharged whenever no read or compute wordline and no SET is up, because SA_PRE_N is RWL_EN or SET, made beside the SET driver. They are therefore released with RWL_EN and precharge again only once SET has fallen, so the precharge never overlaps the tail. LD_CMP and LD_RD are the held compute and read codes, and they change only on the edge that starts an operation, while every amplifier rests precharged.

In a read or a compute, the selected rows and the reference paths discharge their lines, and the replica paths discharge the timing bitline. When the timing bitline crosses the detector's threshold, SET fires in every amplifier and the STOP latch ends the wordlines. The amplifiers' detectors then load the AND and NOR latches (compute) or the RDATA latch (read). In a write, WE rises only after PRE_N has risen, the write drivers drive both lines of every column, and the wordline lasts the counts given above. SET and STOP are gated by RWL_EN, so neither fires in a write.

5.2 Host rules
~~~~~~~~~~~~~~

OP and MODE are taken on the edge that starts an operation, so MODE may change while READY is low. OP is sampled by the latch of the clock gate, so it may change at any phase of CLK outside the setup and hold window of a rising edge. An OP held at a non-zero code starts the same operation again at every edge on which READY is high, so a compute held over eight fast counts runs three computes 15 ns apart. ADDR_A, ADDR_B and WDATA are not registered. The host must hold them from the edge that starts an operation until the falling CLK edge after the edge that raises READY, because the edge that raises READY also ends a write wordline, which falls only after the decoder and driver delays. The self-checking bench of section 9 changes them on that falling edge or later, and OP at a random phase. RST_N must be held low while the supply comes up, because the count can power up in 010 or 101, outside its ring, and stays there with PRE_N low and WL_EN high until a reset. A reset in the middle of an operation ends it at once. The row being written and the output latches are then undefined until they are written or loaded again.

Low-power operations must be clocked at 4 MHz. The clock must reach that rate before the edge that takes a low-power operation, because the sequencer's half-count flop is timed only at the low-power clock (the flow's constraints declare its paths false at 200 MHz, and it stays low through every fast operation).

6 Electrical characteristics
----------------------------

All figures below come from the CI run of commit 3a2397d on a clean clone, at the corners of section 10 (least and greatest over the corners, typical at typ). 'Extracted blocks' marks a bench that simulates the extracted column and timing column with the row decoder, the wordline drivers and the sequencer from their netlists, 'schematic' the amplifier alone from its netlist, and 'model' the behavioural model with the parameters that the agreement bench measured on the extracted blocks at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 22 34 8 8 8 8 12

   * - Parameter
     - Conditions
     - Least
     - Typical
     - Greatest
     - Unit
     - Netlist
   * - Supply voltage
     -
     - 1.08
     - 1.20
     - 1.32
     - V
     -
   * - Temperature
     -
     - 0
     - 25
     - 70
     - C
     -
   * - Operation time, fast mode
     - 200 MHz, compute correct on all 16 columns at every corner
     - 15
     - 20
     -
     - ns
     - extracted blocks
   * - Operation slot, low-power mode
     - 4 MHz, one operation every 4 counts
     -
     - 1000
     -
     - ns
     - extracted blocks
   * - Far-cell write time
     - 0 into a column of 1s, wordline at 50% to the cell node at VDD/2
     - 0.560
     - 0.707
     - 1.074
     - ns
     - extracted blocks
   * - Sense amplifier offset, sigma
     - 30 fixed-seed samples, lines at VDD-0.1 V, five corners (typ in the CI run, the others from ``signoff sim`` on commit 323784b)
     - 9.57
     - 11.14
     - 13.38
     - mV
     - schematic
   * - Sense amplifier input-referred noise
     - estimate from .noise at typ, 1 kHz to 2.8 GHz
     -
     - 0.58
     -
     - mV rms
     - schematic
   * - Separation at SET, line pulled by one cell
     - fast compute of rows 14 and 15, no mismatch
     - 192
     - 226
     - 258
     - mV
     - extracted blocks
   * - 
     - the same
     - 207
     - 238
     - 262
     - mV
     - model
   * - Separation at SET, unpulled line
     - fast compute of rows 14 and 15, no mismatch
     - 194
     - 216
     - 233
     - mV
     - extracted blocks
   * - 
     - the same
     - 159
     - 179
     - 192
     - mV
     - model
   * - Separation at SET, worst sample
     - far cell pair, 30 samples at slow, fast, sf and fs, both modes
     - 173
     -
     -
     - mV
     - extracted blocks
   * - One-cell drop at SET
     - fast compute, no mismatch
     - 397
     - 444
     - 484
     - mV
     - extracted blocks
   * - Energy per read, fast mode
     - one read per 20 ns
     - 4.78
     - 5.95
     - 7.74
     - pJ
     - model
   * - Energy per write, fast mode
     - one write per 20 ns
     - 2.67
     - 3.36
     - 4.42
     - pJ
     - model
   * - Energy per compute, fast mode
     - one compute per 20 ns
     - 5.51
     - 6.88
     - 9.01
     - pJ
     - model
   * - Energy per read, low-power mode
     - one read per 1 us slot, leakage of the slot included
     - 5.00
     - 6.25
     - 11.81
     - pJ
     - model
   * - Energy per write, low-power mode
     - one write per 1 us slot, leakage of the slot included
     - 2.69
     - 3.56
     - 8.61
     - pJ
     - model
   * - Energy per compute, low-power mode
     - one compute per 1 us slot, leakage of the slot included
     - 5.36
     - 6.84
     - 12.61
     - pJ
     - model
   * - Low-power supply current
     - 1e6 computes per second at 4 MHz, typ, routed sequencer (limit 4 uA, missed)
     -
     - 5.96
     -
     - uA
     - extracted blocks
   * - 
     - 1e6 computes per second at 4 MHz, the model's charge deck
     - 4.97
     - 5.70
     - 9.55
     - uA
     - extracted blocks
   * - Standby current
     - clock stopped, data retained, fast corner at 70 C (limit 1.5 uA)
     -
     -
     - 1.41
     - uA
     - extracted blocks
   * - Area, drawn column
     - 11.6 x 107.3 um
     -
     - 1,244
     -
     - um2
     - layout
   * - Area, drawn timing column
     - 11.6 x 107.3 um
     -
     - 1,244
     -
     - um2
     - layout
   * - Area, sequencer
     - die of the routed sequencer
     -
     - 3,287
     -
     - um2
     - routed
   * - Area, array
     - 16 columns and the timing column abutted, 197.2 x 107.3 um; decoder and drivers not drawn
     -
     - 21,150
     -
     - um2
     - layout

7 Typical characteristics
-------------------------

The plots below are drawn by scripts/plots.py (``make plots RUN=... NAME=...``) from a sign-off run folder. The script runs the run's own decks again with waveform output added and checks that every figure they print equals the run's. Each title names the run.

A compute of the far cell pair is shown below (disturb bench, rows 14 and 15 holding 0 and 1, slow corner, mismatch sample 1, which is the first run of that bench). The line pulled by one cell and its reference part before SET, and both lines and references fall further once SET has fired, from the kick of the amplifiers' input pairs.

.. image:: compute_at_set.png
   :alt: lines and reference lines against SET in a compute

The write of a 0 into the far cell of a column polarised to all 1s is shown below at the typical and slow corners. The write time is taken from the wordline's 50% point to the cell node's crossing of VDD/2.

.. image:: write_far.png
   :alt: far-cell write at typ and slow

The input offsets of the 30 fixed-seed samples of the sense amplifier at each of its three corners are shown below.

.. image:: offset_samples.png
   :alt: sense amplifier offset samples

The charge per operation of each block group in low-power mode at one million computes per second is shown below, from a copy of the low-power current deck with one supply for each group.

.. image:: charge_by_block.png
   :alt: charge per operation by block group

The charges of the plot are listed below beside the plan's budgets for each group (the 16 columns' budget is the sum of those for the amplifiers, the line precharge, the output latches and the cells). The plot and the table come from the lp_current deck of the CI run of commit 6a510be, before the low-power change, because the split of the changed deck stalled in its operating point (the project's note on the low-power current). That deck was run again with one supply per group by ``make plots`` (729 s of one core), and its parts sum to the deck's own 6.384 pC.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block group
     - Charge (pC)
     - Share (%)
     - Budget (pC)
   * - sequencer, routed
     - 1.061
     - 16.6
     - 0.60
   * - control drivers
     - 0.786
     - 12.3
     - 0.20
   * - row decoder and wordline drivers
     - 0.963
     - 15.1
     - 0.60
   * - timing column
     - 0.283
     - 4.4
     - 0.15
   * - 16 columns
     - 3.292
     - 51.6
     - 1.48
   * - total
     - 6.384
     - 100
     - 3.03

The sense amplifier's input-referred noise is an estimate from an ngspice .noise analysis (benches/noise.sp, ``make noise``), because ngspice's devices are silent in a transient and it has no periodic noise analysis. The operating point stands for the start of a decision: both lines at VDD - 0.3 V, the tail on and the outputs held at VDD, where the latch's feedback is still open. Integrated from 1 kHz to 2.8 GHz (half the inverse of the 179 ps mean decision time at typ), the noise is 580 uV rms at typ (``make noise`` on commit 47e1bb1), 6.2% of the offset sigma there, so the offset sets the amplifier's resolution.

8 Drawn core
------------

The column and the timing column are drawn by a short gdstk script from the same device sizes as their netlists. Both are 107.3 um tall, with the periphery stacked under the array in rows of the column's width, so the columns of the array and the timing column join their control nets and wordlines by abutment on Metal3. Every line (BL, BLB, REF_AND, REF_NOR, TBL) runs on Metal4 with a VSS shield 1.0 um to either side, and every access device of a cell, a reference path or a replica path is drawn upright under its own line. The drawn blocks pass the kit's DRC deck with 0 errors and match their schematics in LVS in the CI run of commit 3a2397d, and every bench that places them simulates their extracted netlists. The figures below show both blocks, cut into slices set side by side.

.. image:: column.png
   :alt: drawn column

.. image:: timing.png
   :alt: drawn timing column

The row decoder and wordline drivers are not drawn. The sequencer is placed and routed by the kit's stock OpenROAD flow.

9 Behavioural model
-------------------

The real-number SystemVerilog model under model/ describes every line of the array as a floating capacitance that the cells, the half-strength reference paths and the replica paths discharge in real time, each drawing I = I0 (V/VDD)^a. The timing bitline's crossing of the detector's threshold fires SET, STOP and the wordlines' fall after measured delays, and each amplifier decides on its line and reference at SET with a fixed-seed Gaussian offset of the measured sigma. The model runs the sequencer's RTL or its routed gates, so a sequencer that shortens a phase gives unknown results. Its equations, modules and parameters are given in model/README.md.

The model's parameters are measured at each corner by the agreement bench, on the extracted column and timing column with the wordline drivers: the read currents of a cell, a half path and a replica path and their dependence on the line voltage, the line capacitances, the detector's threshold and its delays to SET, STOP and the wordlines' fall, the far-cell write time, and the charge of each operation. The same bench then runs a fast compute of the four input pairs on the extracted blocks and compares the separations at SET.

The model's separations at SET and their error against the extracted blocks at the five corners are given below, from the agreement bench in the CI run of commit 3a2397d. The error is the larger relative error of the one-cell and unpulled separations, against a limit of 15%. The extracted separations stand in each corner's run folder.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - One-cell line, model (mV)
     - Unpulled line, model (mV)
     - Error (%)
   * - typ
     - 237.7
     - 179.5
     - 2.90
   * - slow
     - 262.4
     - 185.5
     - 0.78
   * - fast
     - 207.3
     - 165.1
     - 5.61
   * - sf
     - 223.2
     - 158.7
     - 2.15
   * - fs
     - 240.8
     - 192.5
     - 5.08

In the CI run of commit 3a2397d the model's separations were within 0.8 to 5.6% of the extracted column's over the five corners. The model leaves out the charge that the wordline and precharge edges couple into the lines and the difference between the BL and BLB sides of a cell. Its energy per operation is the supply charge of each kind of operation in each mode, measured on the whole macro with the sequencer's routed netlist, the row decoder and its drivers, the control drivers, the timing column and all 16 drawn columns, times VDD. Its low-power current at one million computes per second, 5.70 uA at typ in the CI run of commit 3a2397d against 5.96 uA in the low-power current bench, is the charge deck's own transistor figure carried through the model, not a prediction. The charge deck runs its own programme of operations, not the low-power current bench's, and the difference between the two figures was not split further.

10 Verification
---------------

Every figure of section 6 comes from the benches that ``signoff run`` holds to the specification at the corners given in the table below. The results of every row are given in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 8 60

   * - Corner
     - Process
     - Supply
     - Temperature
     - Use
   * - typ
     - tt
     - 1.20 V
     - 25 C
     - every row
   * - slow
     - ss, wcs wiring
     - 1.08 V
     - 0 C
     - headroom and speed
   * - fast
     - ff, bcs wiring
     - 1.32 V
     - 70 C
     - leakage, standby and disturb
   * - sf
     - sf
     - 1.08 V
     - 0 C
     - the memory's skewed corners
   * - fs
     - fs
     - 1.32 V
     - 70 C
     - the memory's skewed corners

The sequencer has a self-checking testbench around the behavioural model, run on the RTL and on the routed gates in Icarus Verilog. In the CI run of commit 3a2397d it issued 930 seeded random operations and made 13,630 checks over the RTL and the routed gates in both modes, with MODE changed while READY is low, OP applied at random phases, OP held over two operations, 20 resets in the middle of an operation and idle gaps of 0, 1, 2 and 5 counts, and checks every output of the model against a reference memory. On every clock edge it compares each control output with its expected level, and it measures the precharge and wordline lengths in each mode, the order of WE and PRE_N, and READY. An Icarus reset test counts unknown outputs after reset. Three faults are planted by the sign-off run in copies of the design, each a patch that says so in its first lines, and each must make its row fail.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Fault
     - Slip
     - Row that catches it
   * - write_enable_phase
     - the true bitline's NMOS enable of the write driver takes WE_N in place of WE (circuit, drawn column redrawn)
     - write_far
   * - reference_width
     - the reference path drawn at the cell's full width instead of half (circuit, moves the model's reference ratio)
     - reference_ratio
   * - sequencer_half_count
     - the half-count flop no longer looks at the mode, so a fast operation's precharge ends half a count early (logic)
     - sequencer_bench

The configuration of the drawn core plants a fourth, layout_shield_offset: the VSS shield between BL and BLB drawn 720 nm off its place, 80 nm from BLB on Metal4, which the kit's DRC deck must catch.

11 Limits not met
-----------------

The low-power supply current at one million computes per second is 5.96 uA at typ on the extracted blocks with the routed sequencer (CI run of commit 3a2397d), against the specification's 4 uA, and the stretch target of 2 uA is missed with it. The amplifier and latch tiles, the amplifiers resting precharged, the latches written by level, the sequencer's clocking and the gated local STOP lines brought it down from 6.38 uA, and the estimated wires of the undrawn periphery and the amplifier's resize for its offset at VDD-0.1 V took part of that back. The eight recorded attempts and the causes of the shortfall are kept in the project's note on the low-power current. Every other limit of the specification is met at every corner it names, the 15 ns stretch operation included.
