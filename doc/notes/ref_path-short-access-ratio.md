# Reference path ratio at short access length

## Failure

With the access at minimum length (0.30/0.13 um) and the pull-down at 0.90/0.13 um, the half-width reference path carried 0.66 of the cell's current at typ and 0.64 to 0.68 over the five corners, far outside 0.5 +- 0.05. The same cell read 93 uA at typ, more than twice the 40 uA ceiling.

## Cause

At 0.15 um the half path sits at the kit's minimum width, where narrow-width effects raise the current per micron. With a short access the stack is limited mostly by the access, so that excess passes straight into the ratio.

## Fix

The access was lengthened to 1.20 um in both the cell and the reference path, with the pull-downs kept at 0.13 um. The read table (build/sizing/read_CORNER.csv) shows the ratio falling toward 0.5 as the access lengthens, and at 1.20 um it is 0.478 to 0.522 over the corners, with the cell at 22.6 to 39.4 uA. The ratio bench (benches/ratio.sp) prints the figure at each corner.
