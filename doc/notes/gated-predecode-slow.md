# Gated predecode too slow at the slow corner

## Failure

A first cut of the lower-charge row decoder gated the high predecode lines with WL_EN (sg13g2_nor3_1 with an inverted WL_EN input) and selected each row with one sg13g2_a221oi_1 in place of four sg13g2_nand2_1 cells. The decoder bench (`signoff sim signoff/logram.toml decoder --corner slow`) then read 50 wrong lines. It samples each wordline 0.95 ns after WL_EN rises, and row 0 crossed VDD/2 at 3.159 ns against the sample at 3.00 ns.

## Cause

A copy of the slow deck with every stage measured put 237 ps in the rise of the gated predecode line, whose three-high PMOS stack drives four AOI inputs, and 203 ps in the AOI's fall. The previous path from WLG through one NAND took 128 ps, and row 0 crossed VDD/2 at 2.690 ns.

## Fix

The select path keeps its kit NAND gates and the buffered WLG. Only the wordline driver and its local STOP inverters were changed, and row 0 now crosses VDD/2 at 2.868 ns at the slow corner, with 0 wrong lines at typ, slow and fast.

## Second attempt, with estimated wires

### Failure

The low-power architecture asked again for WL_EN to reach the rows through the low predecode lines in place of the buffered WLG, to save the charge of sixteen row gates. The lines were gated by WL_EN (sg13g2_nor3_1 with a shared enable, then a sg13g2_nand2_1 and an sg13g2_inv_2 for each line), every row was selected by one sg13g2_a22oi_1, and RWL took a replica line with a low line's gate and four loads. With the estimated wire of every predecode line (66 um at 0.47 fF/um, 31 fF), the first cut read 76 wrong lines at typ, and the second at slow (`signoff sim signoff/logram.toml decoder --corner slow`): row 0 crossed VDD/2 at 3.191 ns against the sample at 3.00 ns.

### Cause

A copy of the slow deck, run to 3.5 ns with each stage measured at VDD/2 from the bench's input edge at 2.025 ns, gave the delays below. The NAND decoder with the buffered WLG, given the same wire on WLG and every predecode line, crossed at 2.936 ns (2.880 ns without the wires).

| Stage | Gated low lines (ps) |
|---|---|
| bench buffer into WL_EN, nine gate inputs and 8 fF of wire | 204 |
| line gate, sg13g2_nand2_1 | 150 |
| line driver, sg13g2_inv_2, into 31 fF and four row gates | 155 |
| row select, sg13g2_a22oi_1 | 145 |
| wordline driver, input NOR to the wordline | 512 |

An sg13g2_inv_4 line driver gave 3.170 ns, a sg13g2_buf_4 on WL_EN inside the decoder 3.183 ns, and both with sg13g2_nand2_2 line gates 3.152 ns. A low line runs the decoder's height, as WLG does, so it carries the same wire, and the gated path has one stage more.

The charge of one enable pulse was integrated on the decoder's supply in copies of the slow deck, STOP held off, both decoders with the same wire estimates. A read with RWL took 0.549 pC with the gated lines and 0.609 pC with WLG, a compute without RWL 0.904 and 0.893 pC, and a compute with RWL 0.869 and 0.871 pC. The gated lines therefore save nothing in a compute, which is the low-power bench's operation.

### Fix

The decoder keeps its NAND row select and the buffered WLG, now with WLG's estimated wire. Only the local STOP lines changed: each is driven by an sg13g2_nor2_2 from STOP_N and its group's select (the high predecode lines of ports A and B, port B only while CMP is high), so STOP reaches only the one or two groups that hold a selected row. RWL's STOP goes through an equal gate in every read and compute.
