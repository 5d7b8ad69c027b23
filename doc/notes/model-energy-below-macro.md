# Model energy below the macro's

## Failure

The model charged 3.66 pC for a compute at typ in both modes, which predicts 3.66 uA for low-power computes at one per microsecond. The low-power current bench reads 6.23 uA on the whole macro (CI run of b74bdf5).

## Cause

The agreement bench's charge deck held one drawn column counted 16 times, the timing column, the wordline drivers of two rows and the control drivers, driven by ideal enables. It left out the sequencer and the row decoder, which take about 1.0 and 0.9 pC of a compute. Its control drivers were those from before the periphery was trimmed (WE on sg13g2_buf_4 and sg13g2_inv_4, no SA_PRE_N driver), and the gates of the fifteen columns left out were missing from PRE_N, SA_PRE_N, WE, WE_N, LD_CMP and LD_RD. The low-power figures repeated the fast-mode ones, so the leakage of the idle microsecond was not counted.

## Fix

The charge deck now holds the synthesised sequencer, the row decoder, the control drivers of the top level, the timing column and four drawn columns, driven through CLK, MODE, OP and the addresses as in the low-power current bench. Each net along the array feeds the columns through a zero-volt source, and a current-controlled source draws three times that current from the net, so every driver carries 16 columns. Each operation is measured in its own slot in both modes. The low-power compute now takes 6.21 pC at typ, and the model predicts 6.21 uA against the bench's 6.23 uA. A later review found the controlled source to be an ideal element standing in for twelve columns, so the deck now holds all 16 drawn columns on one supply and no controlled source; the figures of the CI run that follows it are given in model/README.md, section 7.
