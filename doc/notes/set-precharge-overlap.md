# SET held into the next precharge

## Failure

The first low-power current run read 11.8 uA at the typical corner against the specification's 4 uA. The supply current of one operation showed a burst of about 5 mA lasting 2 ns at the start of every operation after the first, 8.5 pC of the 11.8 pC drawn per operation.

## Cause

SET was taken from the STOP latch alone, and the latch is cleared by PRE_N. When PRE_N and SA_PRE_N fell at the start of the next operation, SET was still high, and stop_n then took about 2 ns to rise through the latch's three-high PMOS stack into the decoder's STOP inverters. For that time the precharge devices of all 32 amplifiers fought their latches through the tails. The first operation after the preload showed no burst, because STOP started cleared.

## Fix

SET is now STOP gated by RWL_EN (sg13g2_nor2b_2 from stop_n and RWL_EN, then the sg13g2_buf_8 driver), so it falls with the wordline count, before the amplifiers are precharged. SET also can no longer rise in a write. The write and disturb benches use the same gate. The gate is slower than the inverter it replaced, which adds about 60 mV to the one-cell drop at SET in the disturb bench at typ (474 to 540 mV).
