# Periphery charge and leakage above budget

## Failure

The low-power current bench read 5.01 uA at the typical corner and the standby bench 1.80 uA at the fast corner, against the specification's 4 uA and 1.5 uA. In the split of the first whole-macro run (section 5 of the plan), the sense amplifiers took 0.90 pC per operation, the output latches 0.48 pC and the control buffers 0.51 pC, against budgets of 0.70, 0.25 and 0.20 pC. In standby the output latches leaked 295 nA and the control buffers 95 nA, against 180 and 60 nA.

## Cause

The amplifier's largest term is the channel charge of its input pair. When SET fires the pair goes into strong inversion, which pulls every line 0.4 to 0.6 V further down, and the internal precharge pays the charge back at the next operation. The 4.0/0.35 um pair had about twice the area that the offset row needs.

The AND and RDATA latches each had their own pair of detector inverters on SA_AND's outputs, so six detectors switched in every column for four that were needed. The load gates and latch devices were 0.6 um wide, which loaded LD_CMP and the set and reset nodes more than the 1 ns budget from SET to the latch needs.

PRE_N and SA_PRE_N were driven by sg13g2_buf_8, LD_CMP and LD_RD by sg13g2_buf_4, and WE by sg13g2_buf_4 and sg13g2_inv_4, all larger than their loads need. In standby, the off PMOS devices of minimum length leaked most: the latch's 0.8 um set device while q is low, the detectors' pull-ups, the line precharge devices over lines that float near ground, and the wide output stages of the buffers.

## Fix

The changes are listed below. Two of them change topology. The detectors moved from the output latch into the amplifier, so one pair serves both latches on SA_AND, and the latch now takes the detector outputs (one, zero) in place of the amplifier outputs.

| Block | Change |
|---|---|
| sense_amp | input pair 4.0/0.35 to 2.0/0.35 um; output precharge 0.30/0.13 to 0.20/0.20 um; internal precharge 0.30 to 0.15 um wide; detectors added, pull-ups 0.40/0.20 um |
| out_latch | detectors removed; load gates 0.60 to 0.30 um (NMOS) and 0.30 to 0.15 um (PMOS); latch NMOS 0.60 to 0.30 um; set PMOS 0.80/0.13 to 0.80/0.20 um, reset PMOS to 0.40/0.20 um |
| precharge | line devices 0.40/0.13 to 0.50/0.20 um, which restore a line from 0 V in 1.11 ns at slow; equaliser 0.40 to 0.30 um wide |
| control drivers | PRE_N sg13g2_buf_4; SA_PRE_N, LD_CMP, LD_RD and WE sg13g2_buf_1; WE_N sg13g2_inv_2 |

## Result

The charge per operation was measured in a copy of the low-power current deck at the typical corner, with each group on its own supply, integrated over two operations. The copy's total equals the bench's figure. The detectors are counted with the amplifiers.

| Group | Before (pC) | After (pC) | Budget (pC) |
|---|---|---|---|
| sense amplifiers | 0.90 | 0.76 | 0.70 |
| output latches | 0.48 | 0.26 | 0.25 |
| control buffers | 0.51 | 0.37 | 0.20 |
| line precharge | 0.71 | 0.69 | 0.50 |

Within the amplifiers, the output and internal precharge takes 0.55 pC, the latch PMOS 0.14 pC and the detectors 0.08 pC. Within the control buffers, PRE_N takes 0.14 pC, LD_CMP 0.08 pC, SA_PRE_N 0.08 pC and SET 0.07 pC, most of it the lines' own gate and wire load. The control buffers stay above their budget.

The standby current of each group was measured the same way in a copy of the standby deck at the fast corner, over its last 10 us.

| Group | Before (nA) | After (nA) | Budget (nA) |
|---|---|---|---|
| output latches | 295 | 64 | 180 |
| control buffers | 95 | 46 | 60 |
| amplifiers, detectors included | | 42 | |
| line precharge | | 23 | |

Kickback was measured in a copy of the offset deck at the typical corner, with lines 0.3 V below VDD and 30 mV apart. The lines fall 214 to 222 mV in the 0.9 ns after SET, against 325 to 335 mV with the old pair.

The bench figures before and after are given below.

| Figure | Bench and corner | Before | After |
|---|---|---|---|
| low-power current | lp_current, typ | 5.008 uA | 4.482 uA |
| standby current | standby, fast | 1.802 uA | 1.503 uA |
| offset sigma | offset, typ | 6.87 mV | 9.31 mV |
| offset sigma | offset, slow | 5.60 mV | 7.77 mV |
| offset sigma | offset, fast | 8.43 mV | 11.42 mV |
| decision at 60 mV | offset, slow | 345 to 390 ps | 268 to 300 ps |
| SET to latch output at VDD/2 | offset, slow | 741 to 811 ps | 728 to 802 ps |
| wrong bits | macro, typ | 0 | 0 |
| one-cell drop at SET | macro, typ | 548 mV | 589 mV |
| separation, pulled and unpulled line | macro, typ | 340 and 231 mV | 372 and 247 mV |
| lowest one-cell line after SET | macro, typ | 238 mV | 248 mV |

The smaller pair lowers each line's capacitance, so the lines fall faster against the timing bitline, which carries no amplifier gate. This raised the one-cell drop at SET by about 40 mV and the separations with it.
