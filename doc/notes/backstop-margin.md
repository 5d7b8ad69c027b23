# Backstop close behind the detector

## Cause

The backstop first had two sg13g2_dlygate4sd3_1 cells between RWL_EN and its AND gate. In a low-power compute at the typical corner the STOP detector fired 776 ps after RWL_EN and the backstop 872 ps after it, a margin of 96 ps. The two chains scale differently over process and supply, and the replica paths carry mismatch, so at another corner or sample the backstop could set STOP before the replica and fire SET on too small a separation.

## Fix

The chain has four delay cells, which puts the backstop near twice the replica's delay. The disturb bench prints the margin (`backstop_margin_ps`) at every corner and sample where it runs.
