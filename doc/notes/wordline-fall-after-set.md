# Wordlines fall late after SET

## Failure

The design review (finding V4) measured the wordlines falling 123 ps (fs) to 224 ps (slow) after SET, against the 150 ps that the line charge budget allows. A one-cell line loses about 1 mV for every picosecond the wordline stays up.

## Cause

A copy of the slow disturb deck (`signoff sim signoff/logram.toml disturb --corner slow --samples 0`) with every stage of row 15's driver measured gave the times below, relative to SET crossing VDD/2.

| Node | Edge | Time after SET |
|---|---|---|
| STOP_N | fall | -90 ps |
| local STOP line | rise | -19 ps |
| driver NOR output | fall | 38 ps |
| driver inverter output | rise | 87 ps |
| wordline | fall | 189 ps |
| RWL | fall | 163 ps |

SET is one stage behind the detector's SET_N, while the wordline is four stages behind STOP_N: the local STOP inverter, the driver's NOR, its inverter and the output stage. The largest single delay is the output stage, whose 3 um NMOS discharges 32 access gates of 0.30/1.20 um in 102 ps. This deck carries only two of the five local STOP inverters on STOP_N, so its STOP_N is lighter than the macro's, which probably explains why it reads 35 ps less than the macro at slow.

## Sizes tried

The driver was resized in the same deck. Every size that shortens the fall also loads the inverter output, so the wordline rises later after WLG, as the table below shows (slow corner).

| Output NMOS | Inverter PMOS | Inverter NMOS | Fall after SET | Rise after WLG |
|---|---|---|---|---|
| 3.0 um | 3.0 um | 1.0 um | 189 ps | 491 ps |
| 6.0 um | 5.0 um | 1.0 um | 152 ps | 584 ps |
| 6.0 um | 4.0 um | 1.5 um | 160 ps | 529 ps |
| 6.0 um | 4.0 um | 2.0 um | 164 ps | 521 ps |

A wider NOR pull-down (2.0 um) gained nothing, because it loads the local STOP line by as much as it speeds the NOR.

The 6.0/4.0/1.5 um driver was run through the benches. At fs its fall moved from 106 to 90 ps and its rise from 319 to 344 ps. At slow the disturb bench read a lowest line of 340 mV (326 mV before), a lowest victim node of 1006 mV (1020 mV) and a backstop margin of 826 ps (870 ps), with no flips. The decoder bench read 0 wrong lines at typ, slow and fast, and the macro bench at typ read no wrong bits in its function, 20 ns and 15 ns compute rows. The low-power current bench at typ read 3.922 uA against 3.872 uA: the wordline window rose from 1.588 to 1.643 pC, while the start window, which pays for the line charge, fell only from 1.594 to 1.588 pC.

## Fix

Not fixed. Sizing costs about 0.05 pC an operation for 30 ps at slow and cannot reach 150 ps, so the driver keeps its sizes. The fall needs fewer stages behind STOP_N. For example, the driver's middle stage could be a NAND of the row select and an active-low STOP, which puts the wordline two stages behind STOP_N with no two devices fighting. Taken from the shared STOP_N, it would load that line with 17 gate pairs, which the local STOP lines were introduced to avoid, so it must be weighed against the STOP line charge. The finding stays open with the figures above.

The disturb bench first loaded STOP_N with two of the decoder's five local STOP inverters, which made the fall look 35 to 50 ps earlier than in the macro. It now carries all five, each with its four drivers, and prints the fall after SET as ``wl_fall_ps``: 157 ps at typ, 238 ps at slow, 115 ps at fast, 196 ps at sf and 136 ps at fs, without mismatch (`signoff sim signoff/logram.toml disturb --corner CORNER --samples 0`). With that load the victim's high node is at least 996 mV at slow and the lowest one-cell line 294 mV.

With the extracted column and timing column in the disturb bench and the wordline driver's output PMOS at 4.5 um, the CI run of b74bdf5 on a clean clone gave a worst ``wl_fall_ps`` over 30 samples of 135 ps at fast, 156 ps at fs, 231 ps at sf and 277 ps at slow. That is 39 ps later at slow than the schematic figure above. The run does not split the change between the drawn wiring of STOP and the rows and the wider output PMOS, whose gate its stage now drives; no copy was run to separate them. The victim's high node stayed at least 934 mV and no cell flipped.

## Local STOP gated by group, with estimated wires

With the local STOP lines driven by sg13g2_nor2_2 from STOP_N and the group select, in place of sg13g2_inv_2, and with the estimated wires of the undrawn periphery (23.2 fF on STOP_N, 5.3 fF on each local STOP line, 5.4 fF on SET_N), the disturb bench at slow (`signoff sim signoff/logram.toml disturb --corner slow`, 30 samples, commit 70b5d86) read a wordline fall of 410 to 443 ps after SET, against 277 ps at worst in the CI run of 6a510be. No cell flipped, the lowest victim node stayed at 892 mV or above (934 mV in the CI run), the least separation at SET was 192 mV, and the one-cell drop was 414 to 462 mV.

Two changes act together and were not measured apart. The NOR's two series PMOS devices of 2.24 um raise the local STOP line with about half the strength of the inverter's single 2.24 um device, and the estimated STOP_N wire doubles the load on the detector's pull-down. The wire on SET_N delays SET, which shortens the figure by a little.

The finding stays open. A local STOP gate with PMOS devices twice as wide, or the driver's middle stage taken from an active-low STOP as proposed above, are the next steps, each to be weighed against the STOP line charge that the group gating saves.
