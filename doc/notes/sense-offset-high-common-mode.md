# Sense amplifier offset above the limit at the unpulled line's level

## Failure

The offset bench now bisects the input difference at two common modes, VDD-0.1 V (an unpulled line) and VDD-0.3 V (a line near its reference), and the sense_offset row takes the first. Over 30 mismatch samples at each corner, with `signoff sim signoff/logram.toml offset --corner C` on the bench of commit 173dce4, the sigma in mV was as follows.

| Corner | VDD-0.1 V (offset_mv) | VDD-0.3 V (offset_low_cm_mv) |
|---|---|---|
| typ | 14.60 | 9.38 |
| slow | 11.54 | 7.80 |
| fast | 17.71 | 11.5 |
| sf | 12.41 | 8.13 |
| fs | 16.94 | 11.1 |

The row's limit of 15 mV is missed at fast and fs. The higher common mode gives the larger sigma at every corner, about 1.5 times the lower one, and the two offsets of one sample have the same sign in nearly every sample.

## Cause

Not yet isolated. The earlier note on the amplifier's latch devices found that the cross-coupled NMOS carry about half of the offset, because they turn on as soon as the internal nodes fall one threshold below VDD. A higher input common mode discharges those nodes sooner, which shortens the pair's integration before the latch takes over, so the latch devices are the first suspect.

## Fix

The amplifier's tail and input pair were resized (note 'Sense amplifier tail and pair for the offset at VDD-0.1 V'). The limit is not changed.

## Bench cost

Each common mode takes seven bisection steps from a window of +-64 mV, which leaves the reported line split within 1 mV of the flip. On one core a sample took 12 s with seven steps at each common mode, against 20 s with ten, and 2 s of that is loading the kit and the 60 mV decision run. Sample 1 at typ moved by 0.9 mV and 0.4 mV between ten and seven steps, and the typical sigma by 0.04 mV.
