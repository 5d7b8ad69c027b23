# Sense amplifier tail and pair for the offset at VDD-0.1 V

## Failure

With the offset bench bisecting at VDD-0.1 V as well as VDD-0.3 V (commit c923e74), the amplifier with a 2.00/0.35 um input pair and a 0.50/0.13 um tail gave an offset sigma of 18.4 mV at fast and about 17 mV at fs at the higher common mode, over 30 mismatch samples. The limit of sense_offset is 15 mV at every corner.

## Cause

An unpulled line holds the pair's gates near VDD, so the internal nodes fall quickly and the cross-coupled NMOS turn on before the pair has integrated much of the input difference. The latch devices' mismatch is then divided by a small gain. The strong, short tail made this worse at fast.

## Fix

The tail was made weak and long, so that the pair integrates longer before the latch takes over. The pair was made wider and shorter at the same channel area, which keeps the charge that SET draws from the lines and raises its gain at the higher common mode. The tile's pair row grew 0.8 um taller for the 2.80 um gate, so the column grew from 105.16 um to 106.76 um. The pair was moved 50 nm right, so that its gate centres stay on their lines.

A tail of 0.30/0.50 um gave the lowest sigma, but at slow it delayed SET to the output latch past the budget of 1 ns. Of 30 samples, 14 latched in 955 to 1021 ps and 16 did not latch before the bench's window closed, about 1.02 ns after SET, so the row was not measured at slow. Sample 5, run by hand with a longer window, latched in 1.024 ns. The tail was widened to 0.40 um to restore the margin, at a cost of about 1 mV of sigma at fast. SET to q at slow is still 866 to 965 ps, against 726 to 834 ps with the earlier tail, so the margin to the 1 ns budget fell to about 35 ps.

## Result

The offset bench gives the following over 30 mismatch samples, with SET to q for a 60 mV input (`signoff sim signoff/logram.toml offset --corner CORNER --samples 30`). The 0.30 um tail was run on the tree of commit 323784b with only the tail width changed, and the 0.40 um tail on commit 323784b itself.

| Tail (um) | Corner | Sigma at VDD-0.1 V (mV) | Sigma at VDD-0.3 V (mV) | Decision (ps) | SET to q (ps) |
|---|---|---|---|---|---|
| 0.30/0.50 | fast | 12.30 | 8.16 | 251 to 275 | 484 to 525 |
| 0.30/0.50 | slow | not measured (8.95 from the 30 logs) | 6.95 | 450 to 494 | 955 to above 1020 |
| 0.40/0.50 | fast | 13.38 | 8.87 | 214 to 233 | 441 to 477 |
| 0.40/0.50 | typ | 11.14 | 8.00 | 254 to 274 | 553 to 606 |
| 0.40/0.50 | slow | 9.57 | 7.01 | 379 to 412 | 866 to 965 |
| 0.40/0.50 | fs | 12.97 | 8.39 | 231 to 249 | 522 to 566 |
| 0.40/0.50 | sf | 10.37 | 7.45 | 330 to 356 | 679 to 750 |

The drawn core passes DRC, LVS and the write bench with the new tiles (`signoff run signoff/logram_core.toml`, commit 323784b, SIGNOFF PASS). The macro bench on the extracted column reads 0 wrong bits in each of its rows function_typ, function, compute_20ns and compute_15ns (`signoff sim signoff/logram.toml macro --corner typ`, commit 323784b). The macro bench was not run at the other corners.
