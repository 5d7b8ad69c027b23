# CI time above its budget

## Failure

The CI run of commit 3a2397d on a clean clone took 4,502 s of wall time on 8 cores, against 1,406 s for commit 3a309b3, and `signoff run signoff/logram.toml` spent 3,687 s in its rows and 521 s in its faults. The run shared the machine with up to two other single-threaded simulations in its first 25 minutes. The project's rule is CI within 120 minutes on 2 cores, which needs about 180 CPU minutes or less. This run did not record CPU time per bench, so the rule is not shown to hold, and by the wall times below it is probably broken.

## Cause

Each run folder's first and last file times give the wall time of its runs. Summed over the runs of each bench they are an upper bound on its CPU time, because the machine was oversubscribed, and the agreement bench's figure also counts the time between its decks.

| Bench | Runs | Summed wall time (s) | CI run of 3a309b3, CPU (s) |
|---|---|---|---|
| disturb | 120 | 7,935 | 2,107 |
| agreement | 5 | 7,840 | 2,875 |
| macro | 5 | 7,084 | 2,936 |
| lp_current | 1 | 1,569 | 580 |
| write | 5 | 1,172 | 53 |
| decoder | 5 | 885 | 240 |
| backstop | 10 | 696 | new |
| standby | 1 | 693 | 88 |
| offset | 30 | 424 | 496 |

The disturb bench now places the whole row decoder in place of its own drivers, and the write bench the synthesised sequencer, so both hold more transistors. The macro bench runs about twice as long per corner as before with the new latches and amplifiers, which was not split further.

## Fix

Open. The next step is a CI run on an otherwise idle machine with the CPU time of every run recorded, then the disturb bench back on a decoder cut to the rows it drives, and the write bench's sequencer held to the operations it needs.
