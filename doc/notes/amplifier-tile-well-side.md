# Amplifier tile well at the column side

## Failure

With the NOR tile's detector and core rows moved 2 um right, the kit's KLayout deck found two NW.b errors (NWell space 0.62 um) on build/gds/tile.gds, where the last column meets the timing column, although each block alone passed.

## Cause

The core row's PMOS group then ended 0.28 um from the column's right side, so its well was run to the side, as every well within NW.b of a side is, to merge with the next column's. The timing column's rows stand at other heights, and one of its wells came within 0.51 um of that well's corner.

## Fix

The NOR tile's inner rows moved 1.6 um right in place of 2 um, so their well ends 0.68 um inside the side and is not run to it. The kit's deck (`run_drc.py --path=build/gds/tile.gds --topcell=tile --no_density`) then reports 0 errors, and `signoff run signoff/logram_core.toml` passes on commit ac64623.
