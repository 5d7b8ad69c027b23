# Gated predecode too slow at the slow corner

## Failure

A first cut of the lower-charge row decoder gated the high predecode lines with WL_EN (sg13g2_nor3_1 with an inverted WL_EN input) and selected each row with one sg13g2_a221oi_1 in place of four sg13g2_nand2_1 cells. The decoder bench (`signoff sim signoff/logram.toml decoder --corner slow`) then read 50 wrong lines. It samples each wordline 0.95 ns after WL_EN rises, and row 0 crossed VDD/2 at 3.159 ns against the sample at 3.00 ns.

## Cause

A copy of the slow deck with every stage measured put 237 ps in the rise of the gated predecode line, whose three-high PMOS stack drives four AOI inputs, and 203 ps in the AOI's fall. The previous path from WLG through one NAND took 128 ps, and row 0 crossed VDD/2 at 2.690 ns.

## Fix

The select path keeps its kit NAND gates and the buffered WLG. Only the wordline driver and its local STOP inverters were changed, and row 0 now crosses VDD/2 at 2.868 ns at the slow corner, with 0 wrong lines at typ, slow and fast.
