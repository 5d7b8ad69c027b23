# Logram behavioural model

The model is a real-number SystemVerilog description of the macro that runs in Icarus Verilog with the sequencer's RTL or its gate netlist. Every line of the array is a floating capacitance that the cells, the half-strength reference paths or the replica paths discharge in real time, so a sequencer that shortens a phase makes the model fail as the transistors would. Its parameters are measured on the drawn column and timing column by the agreement bench at each corner.

## 1 Equations

A selected cell, reference path or replica path draws I = I0 (V/VDD)^a from its line, where I0 is its read current into a line at VDD and a is fitted over the line's swing. A line of capacitance C pulled by n paths then follows dV/dt = -n (I0/C) (V/VDD)^a, which the model integrates in closed form between events. A reference line uses I0 times the reference ratio. The precharge restores a line as V = VDD - (VDD - V0) exp(-t/tau).

The data wordlines, the replica paths and the half paths each start to draw current a fixed delay after WL_EN rises. The timing bitline (TBL) falls under four replica paths, and the detector fires when it reaches its threshold. SET follows that crossing by the SET delay, STOP by the STOP delay, and the wordlines fall by the wordline fall delay. The backstop sets both if the detector has not fired a fixed time after RWL_EN. At SET each amplifier compares its line with its reference plus its own offset, a fixed-seed Gaussian draw of the measured sigma.

## 2 Modules

The model has one module per block, each in its own file. The file list for a compiler is model/files.f.

| Module | Function |
|---|---|
| line_equations | discharge, crossing time and precharge of a floating line (package) |
| model_parameters | built-in typical values, or a parameter file named by +parameters |
| bitline | line voltage under its pulls, precharge and write drive; samples at SET and at the end of precharge |
| reference_line | line discharged by the half-strength path |
| timing_column | TBL, detector crossing, SET, STOP latch and backstop |
| sense_amp | decision at SET with its offset, result a resolve time later |
| precharge | precharge enable, and the check that every line was restored |
| write_driver | line drive, and the cell write when WE and the wordline overlap for the write time |
| out_latch | result latch, loaded while its load signal is high |
| column | 16 cells, BL, BLB, two reference lines, two amplifiers, three latches |
| energy | charge of each operation by kind and mode, times VDD |
| logram_model | top level: sequencer (instance seq), decoder and wordline delays, timing column, 16 columns |

The top level has the ports below. The control wires of the sequencer keep their port names (pre_n, sa_pre_n, wl_en, rwl_en, we, cmp, sense, ld_cmp, ld_rd), and the amplifiers' SET and the STOP latch are the wires set and stop.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n, mode, op[1:0], addr_a[3:0], addr_b[3:0], wdata[15:0] | input | as the macro's ports |
| and_out[15:0], nor_out[15:0], rdata[15:0], ready | output | as the macro's ports |
| separation_one_mv | output | least separation at the last SET of a line pulled by one cell from its reference (reference minus line) |
| separation_unpulled_mv | output | the same for unpulled lines (line minus reference) |
| energy_pj | output | supply energy since reset |

A separation keeps its last value when a SET senses no line of its kind (a compute of all-ones rows has no one-cell line).

## 3 Failures the model shows

An operation that the transistors would get wrong gives unknown (X) result bits, which a testbench sees as failures. The cases are listed below.

| Case | Result |
|---|---|
| a line more than 1% of VDD short of the rail when the precharge ends | both results of that column unknown at the next SET |
| a cell pulling its line while the precharge is on | the line is invalid until the next precharge ends |
| a write whose WE and wordline overlap for less than the write time | the cell becomes unknown if the data differs |
| SET after the load signal has fallen, or no SET | the latch shows unknown when its load window closes |
| a read or compute of a cell never written | the column's results unknown |

## 4 Parameters

A parameter file holds one "name value" line for each parameter below, and lines starting with # are comments. A file that cannot be read, a name given twice, an unknown name, a line without a value or a missing name stops the simulation with $fatal. Without +parameters the model uses its built-in values, measured by the agreement bench at typ.

| Name | Unit | Meaning | Deck |
|---|---|---|---|
| vdd_v | V | supply | all |
| cell_current_ua, cell_exponent | uA | far cell's read current at VDD, and a | currents |
| reference_ratio, reference_exponent | | half path's current over the cell's at VDD, and a | currents |
| replica_current_ua, replica_exponent | uA | one replica path's current at VDD, and a | currents |
| bl_cap_ff, blb_cap_ff, reference_cap_ff, timing_cap_ff | fF | line capacitance, one line falling at a time, so the coupling to the other lines counts | lines |
| precharge_ps | ps | precharge time constant, slowest line | lines |
| detector_threshold_v | V | TBL level at which the detector's output crosses VDD/2, slow ramp | timing |
| set_delay_ps, stop_delay_ps, wordline_fall_ps | ps | from the TBL crossing to SET, STOP and the wordlines' fall | timing |
| replica_rise_ps | ps | from WL_EN to the replica paths' effective start | timing |
| wordline_rise_ps, reference_rise_ps | ps | from WL_EN to the cells' and half paths' effective start | read |
| backstop_ps | ps | from RWL_EN to the backstop | timing |
| write_ps | ps | far-cell write in fast mode, wordline at 50% to the cell node at VDD/2 | charge |
| read_fast_pc, write_fast_pc, compute_fast_pc | pC | whole-macro charge of an operation in its 20 ns slot | charge |
| read_low_power_pc, write_low_power_pc, compute_low_power_pc | pC | the same in low-power mode, 1 us slot | charge |
| sense_sigma_mv, sense_seed | mV | amplifier offset sigma and the seed of the draws | offset bench (not the agreement bench) |
| resolve_ps | ps | SET to the amplifier's result | model value |

The effective start of a path lies well after its wordline's 50% point, because the long access devices draw little current until the wordline is near the rail. The replica's start is taken from the timing deck, a compute of rows 3 and 9, as the TBL crossing less the time that the measured replica current needs to bring TBL to the threshold. The cells' and half paths' starts are taken the same way from a read of row 9 on two drawn columns, one holding 0 and one holding 1, with the wordline drivers and no SET (the read deck), as the time at which BL and BLB have fallen 250 mV and the reference lines 125 mV, less the time their measured currents need for that fall. The half paths start about 25 ps later than the replica at typ, and the cells about as much, which the plain current ratio does not show.

The charge deck holds the whole macro: the sequencer netlist that the low-power current bench includes (the routed one), the control drivers of the top level, the row decoder with its wordline drivers, the drawn timing column and all 16 drawn columns, columns 4 to 15 repeating the pairs of columns 0 to 3. Its inputs are driven as in the low-power current bench, from sources through 100 ohm into kit buffers on a supply of their own, and each result drives a kit inverter and 10 fF. The columns share one supply.

The deck runs a write, a read and a compute in fast mode (5 ns counts, one operation per 20 ns slot) and then in low-power mode (250 ns counts, one operation per 1 us slot), with a compute after the three that only closes the last one's slot. Each block group is charged over one slot. The sequencer, the decoder and the control drivers are charged from just before the operation code arrives, and the columns and the timing column from the end of the precharge, so that their slot closes once the next operation has restored the lines. A low-power figure therefore includes the leakage of its whole microsecond. The low-power compute charge divided by 1 us is a transistor figure of the charge deck, which the model carries as it is, so it is no prediction of the low-power current bench. The columns hold the pairs 11, 10, 01 and 00 in the measured computes, each write flips two of the four bits, and two of the four read results change. The deck also checks every read and compute result.

## 5 Use

The model compiles with the sequencer's RTL, or with its gate netlist and the kit's cell models, in Icarus Verilog 13:

```
iverilog -g2012 -o model.vvp -f model/files.f rtl/sequencer.sv TESTBENCH.sv
vvp -n model.vvp +parameters=FILE
```

The agreement bench (`signoff sim signoff/logram.toml agreement --corner C`) writes the parameter file of its corner into its run folder as model_parameters.txt.

## 6 Agreement with the drawn column

The agreement bench compares the model's separations at SET with a fast compute of rows 14 and 15 on four extracted columns holding the pairs 11, 10, 01 and 00, with the extracted timing column, the wordline drivers and the loads of the other twelve columns. The separation error is the larger relative error of the one-cell and unpulled separations, and the specification holds it to 15%. No parameter comes from rows 14 and 15. The timing deck runs a compute of rows 3 and 9 and the read deck a read of row 9, so the SET time and the lines' start in the judged compute are the model's own prediction.

The table below gives the separations of the agreement bench at each corner, run with `signoff sim signoff/logram.toml agreement --corner C` on commit 7fbe541. Separations are in mV, and CPU is that of the whole bench at one corner on one core. The charge deck has changed since, and the separations do not depend on it: commit 0887963 gave the same errors at typ, slow and fast. The table predates the parameter decks on rows 3 and 9. With them, commit 42c283d gave at typ a one-cell separation of 206.8 mV in the model against 194.7 mV extracted, and an unpulled one of 201.0 mV against 202.2 mV, an error of 6.23%. The other corners have not been run again.

| Corner | One-cell, model | One-cell, extracted | Unpulled, model | Unpulled, extracted | Error (%) | CPU (s) |
|---|---|---|---|---|---|---|
| typ | 202.8 | 194.5 | 203.7 | 202.1 | 4.25 | 81 |
| slow | 227.0 | 219.7 | 206.7 | 200.4 | 3.29 | 76 |
| fast | 172.8 | 163.9 | 191.7 | 195.8 | 5.47 | 63 |
| sf | 192.0 | 186.6 | 181.7 | 180.0 | 2.86 | 82 |
| fs | 203.5 | 191.8 | 218.2 | 217.2 | 6.12 | 86 |

The planted reference-path fault (the half path drawn at the cell's full width), applied to a copy of commit a3bd151 with the layout redrawn, moves the measured ratio at typ from 0.499 to 0.988, and the ratio bench reads 1.00 there. The model then predicts 1.0 mV of one-cell separation and 410.6 mV of unpulled separation, against 14.0 and 391.2 mV on the extracted column, and its compute gives three wrong words out of three.

The model does not include the charge that the wordline and precharge edges couple into the lines (about +10 mV on an unpulled line at SET at typ), the difference between the BL and BLB sides of a cell, or the kick of the amplifiers' input pairs, which has moved the lines by less than 3 mV at SET's 50% point. The development of the start times is kept in the note 'Model separation above the drawn column's'.

## 7 Energy

The energy of each operation is its charge from the charge deck times VDD, and the model adds it as the operation's wordline phase starts. The agreement bench prints the model's energy of each kind in each mode (energy_read_fast_pj and the five like it), measured as the rise of energy_pj over one operation, and the model's low-power current (lp_current_model_ua), the supply charge of low-power computes at one per microsecond divided by their time.

The table below gives these figures from the agreement bench in the CI run of commit 6a510be, with the routed sequencer in the charge deck. That deck held four drawn columns and carried the load of the other twelve through a controlled source. The deck with all 16 columns gave the same energies and predicted current at typ within 0.1%, in 600 s of CPU for the charge deck alone (`signoff sim` on commit dd5876c). Energies are in pJ, and CPU is that of the whole bench at one corner on one core.

| Corner | VDD (V) | Read, fast | Write, fast | Compute, fast | Read, low power | Write, low power | Compute, low power | Low-power current (uA) | Write time (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1.20 | 6.96 | 3.86 | 7.86 | 6.67 | 3.77 | 7.64 | 6.36 | 701 | 270 |
| slow | 1.08 | 5.54 | 3.11 | 6.26 | 5.23 | 2.89 | 5.94 | 5.50 | 1042 | 268 |
| fast | 1.32 | 8.98 | 5.06 | 10.19 | 12.15 | 8.92 | 13.32 | 10.09 | 562 | 267 |
| sf | 1.08 | 5.56 | 3.14 | 6.25 | 5.27 | 2.97 | 6.00 | 5.55 | 885 | 258 |
| fs | 1.32 | 8.65 | 4.80 | 9.79 | 9.62 | 6.12 | 10.79 | 8.18 | 628 | 269 |

At typ the charge deck's low-power current is 6.36 uA, against 6.38 uA read by the low-power current bench on the whole macro in the same run. Both are transistor figures of nearly the same circuit, so the match checks the charge deck's slots and not the model. At fast the low-power charges lie 2.4 to 2.9 pC above the fast-mode ones, most of it in the columns, whose leakage over the idle microsecond is counted in the low-power slot.

The far-cell write time is taken from the fast write in the charge deck, with WE driven by the macro's own sg13g2_buf_1 across 16 columns. It is 0.70 ns at typ, against 0.48 ns in the earlier deck, whose WE had a sg13g2_buf_4 and one column's load.

The table below splits the charge of each operation at typ by block group, in pC, from a run of the bench with the synthesised sequencer (`signoff sim` at typ on commit 0887963); the routed sequencer adds about 0.15 pC to the sequencer's share. The decoder includes the wordline drivers, and the control drivers carry the load of all 16 columns on their nets.

| Operation | Columns | Timing column | Row decoder | Sequencer | Control drivers | Total |
|---|---|---|---|---|---|---|
| Read, fast | 2.84 | 0.28 | 0.62 | 1.11 | 0.69 | 5.55 |
| Read, low power | 2.86 | 0.28 | 0.64 | 0.96 | 0.70 | 5.43 |
| Write, fast | 0.96 | 0.01 | 0.34 | 1.07 | 0.57 | 2.96 |
| Write, low power | 1.02 | 0.01 | 0.48 | 0.92 | 0.57 | 3.01 |
| Compute, fast | 3.17 | 0.28 | 0.93 | 1.12 | 0.78 | 6.29 |
| Compute, low power | 3.26 | 0.28 | 0.91 | 0.97 | 0.79 | 6.21 |
