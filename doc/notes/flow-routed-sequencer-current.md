# Routed sequencer raised the standby and low-power current

## Failure

The first routed sequencer from the stock flow had 56 cells against the 37 of the synthesised netlist. With it in place of the synthesised netlist, the standby bench read 1.491 uA at the fast corner, 91 nA above the synthesised netlist's 1.400 uA and 9 nA inside the 1.5 uA limit.

## Cause

The stock flow maps for speed, builds the clock tree from sg13g2_buf_4 cells, and adds a dummy inverter to balance the tree's leaves. By the typical Liberty leakage the routed cells leaked 35% more than the synthesised ones, and the kit buffers and clock cells made up most of the difference.

## Fix

The flow maps for area, builds the tree from sg13g2_buf_1 cells and leaves out the dummy load, which gives 47 cells and 105 fF of extracted wire capacitance. The table below gives the figures of both netlists, each measured with `signoff sim` at one corner on the extracted column and timing column.

| Sequencer netlist | standby at fast | lp_current at typ |
|---|---|---|
| synthesised, no wire capacitance | 1.400 uA | 6.233 uA |
| routed, area mapping, buf_1 tree with dummy load (48 cells, 106 fF) | 1.421 uA | 6.398 uA |
| routed, as built (47 cells, 105 fF) | 1.420 uA | 6.384 uA |

Each net's wire capacitance is lumped to ground. A denser or sparser core gave more wire capacitance (113 fF at 40% utilisation, 146 fF at 60%, 149 fF at 70%), so the core stays at 50%. The low-power current is still above its 4 uA limit, as it was with the synthesised netlist.
