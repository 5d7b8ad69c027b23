# SET held into the next precharge

## Failure

The first low-power current run read 11.8 uA at the typical corner against the specification's 4 uA. The supply current of one operation showed a burst of about 5 mA lasting 2 ns at the start of every operation after the first, 8.5 pC of the 11.8 pC drawn per operation.

## Cause

SET was taken from the STOP latch alone, and the latch is cleared by PRE_N. When PRE_N and SA_PRE_N fell at the start of the next operation, SET was still high, and stop_n then took about 2 ns to rise through the latch's three-high PMOS stack into the decoder's STOP inverters. For that time the precharge devices of all 32 amplifiers fought their latches through the tails. The first operation after the preload showed no burst, because STOP started cleared.

## Fix

SET now ends with the wordline count. The timing column makes set_n = nor(det, bk), and a sg13g2_inv_8 drives SET from it. The detector and the backstop are both gated by RWL_EN, so SET falls when RWL_EN falls, before the amplifiers are precharged, and it can't rise in a write. A first version gated the latch's stop_n with RWL_EN in a sg13g2_nor2b_2; it removed the burst (5.08 uA in the same bench) but added about 60 mV to the one-cell drop at SET. Taking SET from the detector beside the latch removed two gate delays as well, and the drop in the disturb bench at typ fell from 474 mV to 436 mV. The write and disturb benches drive SET the same way.
