# Sense amplifier offset dominated by the latch devices

## Cause

The first cut had an input pair of 2.0/0.25 um and cross-coupled NMOS of 0.6/0.2 um. Its offset sigma was 15.6 mV at the typical corner over 10 mismatch samples, above the 10 mV design target. Enabling mismatch on one device group at a time showed the input pair at 8.9 mV and the latch NMOS at 8.5 mV, with the latch PMOS, tail and precharge devices below 1.2 mV each. The latch NMOS turn on as soon as the internal nodes fall one threshold below VDD, so their threshold mismatch is divided only by the short integration gain of the input pair.

## Fix

The latch NMOS were lengthened to 1.0/0.4 um, which lowers both their threshold sigma and their transconductance against the pair. The input pair was enlarged to 4.0/0.35 um. Its effective input capacitance before SET is about 4.5 fF, because the tail node floats until SET rises. The tail was widened from 0.3 to 0.5 um to bring the decision at the slow corner from about 480 ps back to about 370 ps, at a cost of about 0.5 mV of sigma.

## Result

The offset bench gives the following over 30 seeds:

| Corner | Mean (mV) | Sigma (mV) | Decision at 60 mV (ps) |
|---|---|---|---|
| typ | -1.4 | 8.1 | 215 to 240 |
| slow | -1.2 | 6.8 | 342 to 401 |
| fast | -1.5 | 9.6 | 167 to 182 |
