# Accesses ended by the backstop alone give wrong results

## Failure

The backstop bench runs the dual-row disturb case on the far cell pair with the timing column's RWL tied low, so no replica path conducts and only the backstop fires SET and STOP. Every control comes through the present row decoder, wordline drivers, timing column and drawn columns. The figures below came from `signoff sim signoff/logram.toml backstop --corner C` at slow and fs, with the bench as committed with this note on the circuits of commit 42c283d, over mismatch samples 1 to 5.

| Figure | slow | fs |
|---|---|---|
| stored bits flipped (flips) | 1 to 2 | 0 |
| results wrong out of 8 (result_errors) | 8 | 8 |
| SET after RWL_EN, fast compute (set_delay_ps) | 4,124 to 4,206 ps | 2,859 to 2,892 ps |
| wordline length, fast compute (wordline_fast_ps) | 3,886 to 4,020 ps | 2,685 to 2,746 ps |
| least separation at SET (separation_mv) | -174 to -160 mV | -84 to -70 mV |
| lowest victim high node (victim_min_mv) | -20 to -19 mV | 82 to 151 mV |

The backstop_access row (at most 0 bits) is missed at both corners.

## Cause

The backstop sits well over a nanosecond behind the replica detector, which the note 'Backstop close behind the detector' chose so that it never pre-empts the replica. An access that long draws the lines down so far that the reference line, falling at half a cell's current, passes the one-cell line, and the mixed pair's high node is pulled through its low line. In sample 1, with its run deck rerun by hand with more measurements, the times after the wordline's 50% point were as follows.

| Event | slow | fs |
|---|---|---|
| greatest separation | 1.5 ns | 1.0 ns |
| victims' high nodes below VDD/2 | 2.41 to 2.50 ns | 1.86 to 1.89 ns |
| separation below zero | 2.77 to 3.03 ns | 2.14 to 2.37 ns |
| SET | 3.44 ns | 2.45 ns |

A backstop SET must therefore come before the separation is lost, about 2.1 ns after the wordline at fs and 2.8 ns at slow, and the wordlines must fall before the victims' high nodes cross VDD/2, from 1.9 ns at fs and 2.4 ns at slow. In this sample the victims recovered at fs and two of them flipped at slow.

## Further cause

Two more delays stood between the backstop and the end of the access. BK pulled SET_N and STOP_N down through 0.30 um NMOS devices, where the detector uses 1.5 and 2.0 um, so SET came 703 ps and the wordline fall 1,268 ps after BK at slow, against about 244 and 512 ps after the detector. The PMOS of the chain were at 1.2 um like its NMOS, and their rising edges set half the delay and made it late at fs, where the PMOS are slow.

An earlier SET also has a floor of its own. The lines keep falling after the replica would have fired, and the amplifier's NMOS pair slows down as the reference line falls towards its threshold. Copies of the slow deck (sample 1) with the chain's lengths edited in the extracted netlist gave the figures below, with times after the wordline's 50% point.

| SET | one-cell line at SET | reference at SET | amplifier decided after SET | fast-compute results |
|---|---|---|---|---|
| 1.04 ns | 549 mV | 830 mV | 1.01 ns | correct |
| 1.25 ns | 434 mV | 766 mV | 1.29 ns | correct |
| 1.36 ns | 385 mV | 733 mV | 1.55 ns | correct |
| 1.48 ns | 343 mV | 700 mV | 1.94 ns | correct |
| 1.59 ns | 310 mV | 667 mV | 2.56 ns | 3 of 4 wrong |

In the last row the NOR amplifier decided 0.7 ns before LD_CMP fell, too late for its latch. At slow a backstop SET must therefore come within about 1.5 ns of the wordline, well before the flip and separation limits above.

## Fix

The three stages keep their minimum-width NMOS near the access device's length, so that only falling edges are slow and the delay follows the cells' read current. Their PMOS are at 0.13 um. The NOR's PMOS were widened to 2.0 um and the backstop's pull-downs on SET_N and STOP_N (XNQ2, XNS2) were widened from 0.30 um. The backstop bench figures below came from `signoff sim signoff/logram.toml backstop --corner C` over samples 1 to 5, and the lead from `signoff sim signoff/logram.toml disturb --corner C` over samples 1 to 30 (`backstop_margin_ps`, BK after DET in the low-power compute).

| Attempt | NMOS length | NOR PMOS | XNQ2, XNS2 | backstop bench, slow | backstop bench, fs | least lead, slow and fs |
|---|---|---|---|---|---|---|
| 1, working tree of 1419748 | 1.3 um | 1.2 um | 1.5, 2.0 um | 4 results wrong in every sample, 0 flips | not run | not run |
| 2, commit 71859a1 | 1.1 um | 2.0 um | 1.5, 2.0 um | 0 errors | 0 errors | 473 ps, 327 ps |
| 3, commit efc3fdf | 1.1 um | 2.0 um | 1.0, 1.0 um | 0 errors | 0 errors | see below |

In attempt 1 the drawn chain came out 290 ps slower at slow than the edited netlist had predicted, because the new layout adds about 1 fF of wire to each stage. Its SET fell about 1.7 ns after the wordline, past the amplifier's limit.

Attempt 2 met the row, but its folded 1.5 and 2.0 um pull-downs moved the detector's drawn wiring. DET's extracted capacitance rose from 10.2 to 14.8 fF, most of it coupling to STOP_N, SET_N and EN_N, and in a normal access at slow without mismatch SET came 82 ps later than before (one-cell drop 487 mV against 435 mV). Attempt 3 keeps both pull-downs to one 1.0 um finger, and the same deck read SET within 10 ps of the old design (drop 441 mV, lead 525 ps).

With attempt 3 the backstop_access row is met at both corners. Its figures over the five samples are given below.

| Figure | slow | fs |
|---|---|---|
| errors | 0 | 0 |
| SET after RWL_EN, fast compute (set_delay_ps) | 2,035 to 2,118 ps | 1,275 to 1,328 ps |
| wordline length, fast compute (wordline_fast_ps) | 1,663 to 1,753 ps | 1,037 to 1,095 ps |
| least separation at SET (separation_mv) | 276 mV | 252 mV |
| lowest victim high node (victim_min_mv) | 740 mV | 940 mV |

The margin at slow is small. In sample 5, SET came 1.42 ns after the wordline and the NOR amplifier decided 2.26 ns later, so the NOR result was latched only 0.22 ns before LD_CMP fell. A shorter chain would widen this, but only by taking lead from the detector in every normal access, and normal accesses were given priority.

## Lead over the detector

The lead is the time from DET to BK, both at VDD/2, in a normal low-power compute. With attempt 3, over 30 samples at each corner, it was as follows, with no flips and no wrong results.

| Corner | least lead | greatest lead | DET after the wordline, circuits of 1419748, no mismatch |
|---|---|---|---|
| slow | 464 ps | 614 ps | 647 ps |
| sf | 350 ps | 460 ps | 511 ps |
| fs | 325 ps | 396 ps | 417 ps |
| fast | 268 ps | 329 ps | 345 ps |

The backstop is kept at least three quarters of the detector's own delay after the wordline behind the detector, which is 268 ps at fast. That covers the spread of the lead over the samples (up to 150 ps at slow) and the later RWL of the full decoder, whose wordline comes about 85 ps later after RWL_EN at slow than from the disturb bench's drivers, so the lead in the macro is that much smaller. A longer lead would move a backstop SET at slow past the amplifier's limit above.

In the same runs the least separation at SET was 138 mV (fast), the greatest one-cell drop 470 mV (slow) and the greatest wordline fall after SET 293 ps (slow).

## Bench controls as in the macro

The backstop bench was written before the amplifiers' release became RWL_EN or SET and LD_CMP a held level, and it still tied SA_PRE_N to PRE_N and pulsed LD_CMP, while the disturb bench had followed the macro. It now drives SA_PRE_N through the same OR of RWL_EN and SET and holds LD_CMP high, as the disturb bench does. With the circuits of the CI run of commit 3a2397d, `signoff sim signoff/logram.toml backstop --corner C` over samples 1 to 5 gave 0 errors at both corners: SET 2,075 to 2,209 ps after RWL_EN at slow and 1,308 to 1,377 ps at fs, least separation at SET 299 and 272 mV, lowest victim high node 669 and 905 mV. The two benches still share most of their lines. They differ in the timing column's RWL input and their figures.
