# Standby current above the limit at the fast corner

## Failure

The standby bench read 2.0 uA at the fast corner (ff, 1.32 V, 70 C) against the specification's 1.5 uA and the plan's budget of 1.1 uA.

## Cause

Leaf blocks were simulated alone at the fast corner, with their inputs in the standby state, and one column with floating lines for 50 us. Scaled to the macro they add up to 1.67 uA of the 2.0 uA measured; the rest was not traced to a block. The parts are listed below.

| Part | Current |
|---|---|
| 256 cells | 380 nA |
| output latches, 48 | 370 nA |
| sequencer, 45 kit cells | 230 nA |
| row decoder kit cells and 17 wordline drivers | 250 nA |
| control buffers | 100 nA |
| reference line loads | 140 nA |
| precharge, write drivers, amplifiers, timing column | 200 nA |

Long NMOS devices leak more than short ones in this kit: at the fast corner an off 1 um wide NMOS leaks 1.1 nA at 0.13 um length and 6.7 nA at 1.20 um. The cell's 0.30/1.20 um access devices, which the reference ratio needs, therefore leak about 2 nA each from a cell's high node into a low bitline, and the plan's array budget of 0.3 uA was too low. PMOS devices behave the usual way (2.5 nA/um at 0.13 um, 0.56 nA/um at 0.20 um), so minimum-length PMOS devices that are off in standby, such as the latches' feedback and the wordline drivers' pull-ups, cost more than their function needs. The reference line loads also modelled the write driver's PMOS junction as a single 2 um off device, which leaked three times as much as the driver's real 0.6 um device.

## Fix

The line load now leaks through a 0.6 um PMOS, with the rest of its junction on a device whose source is the line, and the output latches' feedback PMOS devices are 0.30/0.20 um. Together they took about 0.18 uA off a column-level estimate, and the standby bench now reads 1.80 uA at the fast corner. The remaining excess needs the wordline drivers' and precharge devices' pull-ups at a longer length and a review of the sequencer's cells, which belong with the corner work. Until then the standby row stays on the pending list with its measured figure.

## Second fix

The standby deck was split by block group at the fast corner, and every group was cut at once. The timing column lost its dummy line junctions and the kit delay cells of its backstop. The output latches lost their detectors (one pair now serves two latches, inside the amplifier) and their off PMOS devices became 0.20 um long. The line precharge devices became 0.50/0.20 um, the wordline driver's output PMOS 3.0/0.20 um, and the control drivers smaller kit buffers. The sequencer lost one flip-flop. The standby bench at the fast corner now reads 1.395 uA against the specification's 1.5 uA. Split runs made after each change, with the changed group on its own supply, gave 64 nA for the latches (295 before), 46 nA for the control buffers (95), 313 nA for the decoder and wordline drivers (372) and 198 nA for the sequencer (223). The cells are unchanged.
