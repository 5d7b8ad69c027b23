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

## Fix

Open. The backstop must fire after the latest replica detection with mismatch and before these times, at every corner. The backstop_access row stays pending until it does.
