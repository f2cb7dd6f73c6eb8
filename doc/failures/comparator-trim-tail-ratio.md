# Comparator trim step moved with the corner through narrow unit tails

The first trim array gave its unit pairs single tails of 0.75 um width while the stage-1 tail was drawn as eight 6 um fingers. The current ratio between them, meant to be 64, came out at 87 at tt, 105 at ss_cold and 73 at ff_hot, because the narrow-width threshold shift differs between a 0.75 um and a 6 um finger and moves with the process. The step then fell at ss_cold instead of following rppd. The stage-1 tail and the reference diode are now drawn with 0.75 um fingers and the stage-1 pair with 0.15 um fingers, the unit devices' widths, and the ratio holds at 64 within 1% at all three corners.

With the bias block in place of the bench's ideal 10 uA, the step grew by 16% and nearly stopped following rppd (0.362 to 0.371 mV over the three corners). The bias block's pbias diode is fed by an NMOS copy of nbias whose Vds is about 0.4 V above the reference diode's, so pbias carries more than 10 uA and more so at ff_hot. The step resistor was shortened to 12.85 um to centre the step on that bias. It must go back to about 14.95 um if the bias block's copy is corrected.
