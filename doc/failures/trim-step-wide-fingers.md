# Wider stage-1 fingers raised the trim step

Drawing the stage-1 pair as eight fingers of 0.6 um instead of 32 of 0.15 um, at the same W and L, raised the trim step by about 5%. The offset bench on the extracted pair, without mismatch, read 0.3429 to 0.3509 mV at tt, 0.3635 to 0.374 mV at ss_cold (missed, at most 0.35 mV) and 0.3277 to 0.3332 mV at ff_hot (signoff sim offset at each corner, run folders build/runs/offset.CORNER). Before, the pair read 0.325 to 0.332 mV at tt.

## Cause

The step at the comparator input is the unit pair's current change over stage 1's transconductance. The narrow 0.15 um fingers had more transconductance at the same current than the wide ones, so the wide pair divides the unit's current by less. The spread over the corners also narrowed, to a ratio of 1.14 between ss_cold and ff_hot, from 1.19.

## Fix

The step reference's rppd is 13.1 um long instead of 14.65 um, about 3.5 kohm instead of 3.9 kohm, which centres the step between the window's ends on a geometric mean. The offset bench then reads 0.3085 to 0.3144 mV at tt and 0.3273 to 0.335 mV at ss_cold (extracted pair, no mismatch, run folders build/runs/offset2.CORNER).
