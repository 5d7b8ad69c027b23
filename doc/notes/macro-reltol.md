# Relative tolerance of the macro deck on the present design

## Question

The macro deck runs with `.option reltol=1e-3`, where every other deck takes the configuration's 1e-4. Is the looser tolerance still close enough on the present design?

## Cause

The choice rested on one comparison at typ on an earlier design, with one-cell drops of 682 mV at 1e-3 and 679 mV at 1e-4. The present drop is near 400 mV, and the lines, the amplifier and the wordline drivers have all changed since.

## Result

The macro deck at slow was taken from a `signoff sim signoff/logram.toml macro --corner slow` run folder on commit 40f46f9, with its cells file and the run's .spiceinit. Two copies were run side by side with `ngspice -b`, one core each, in build/reltol/: one as generated, and one with the deck's `.option reltol=1e-3` line set to 1e-4. Nothing else differed.

Both copies ended normally with no wrong bit. The figures that the deck prints are given below, in mV.

| Figure | reltol 1e-3 | reltol 1e-4 | Difference |
|---|---|---|---|
| one-cell drop at SET, compute (drop_mv) | 429.3 | 424.7 | 4.6 |
| one-cell drop at SET, read (read_drop_mv) | 428.2 | 423.0 | 5.2 |
| one-cell separation at SET, compute (sep_low_mv) | 220.6 | 218.7 | 1.9 |
| unpulled separation at SET, compute (sep_high_mv) | 199.5 | 198.6 | 0.9 |
| one-cell separation at SET, read (read_sep_low_mv) | 218.9 | 216.7 | 2.2 |
| unpulled separation at SET, read (read_sep_high_mv) | 205.0 | 204.2 | 0.8 |
| lowest one-cell line after SET, compute (bl_min_mv) | 382.5 | 387.0 | -4.5 |
| lowest one-cell line after SET, read (read_bl_min_mv) | 372.6 | 377.8 | -5.2 |
| wrong bits (errors, compute_errors, compute_15ns_errors) | 0, 0, 0 | 0, 0, 0 | |
| CPU time | 556 s | 1,149 s | |

At 1e-3 the one-cell drop reads about 5 mV (1.1%) deeper and the separations 1 to 2 mV (under 1%) wider than at 1e-4, and the lowest line after SET about 5 mV lower. The errors are the same, and the looser tolerance halves the CPU time. The deck keeps reltol 1e-3, and its comment in scripts/gen_benches.py cites this comparison. The separations that the macro bench prints are read as up to 1% optimistic.
