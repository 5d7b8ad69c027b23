# Facing risers in the amplifier tiles

## Failure

The first drawing of the amplifier tiles ran every riser of a tile's own net, from the row under a channel and from the row over it, to one Metal1 track in that channel, with the tracks 400 nm apart. Seventeen pairs of Metal2 risers of different nets then stood 25 to 365 nm apart over part of their length, and the kit's deck also reported NW.d, pSD.d, M2.b, V1.a and V1.b in the core rows.

## Cause

A riser coming down from the upper row ends 145 nm under its track, and a riser going up from the lower row ends 145 nm over its own, so two facing risers closer than 410 nm in x clash unless the upper one's track stands at least 500 nm above the lower one's. Risers that go up to the Metal3 supply and control tracks reached into the channel as well. In the core row, the well tie and the substrate tie had been spaced for 0.13 um devices, whose diffusion ends 110 nm inside their outline, but the latch NMOS is 0.40 um long and its diffusion reaches the outline. Two risers of one net from either side of a channel, 145 to 355 nm apart, put their vias closer than V1.b allows.

## Fix

The tracks are 500 nm apart, a channel starts 500 nm over the highest Metal3 track of its row and 355 nm over its highest riser, and each channel takes the nets reached from below first and those reached from above last. The detector row was redrawn with its PMOS group first and its NMOS pair turned, at positions where no facing risers of different nets stand within 410 nm, and its substrate tie was dropped, since the ties of the neighbouring rows keep its diffusion within the 20 um of LU.b (`make layout` reports 0). The core row's latch NMOS moved 60 nm and its well tie 170 nm. Two risers of one net within 410 nm are bridged at their track on Metal2 and share one via. layout/core.py now stops on any pair of Metal2 risers of different nets closer than the spacing rule, and `signoff run signoff/logram_core.toml --only drc` and `--only lvs` pass on commit 39c8494.
