# Hand-drawn pair's stage-1 outputs carried 56 fF

The first version of the short hand-written script drew every row with its own gate tracks below and its own drain and source tracks above. Each stage-1 output ran on a Metal2 track over all four rows of the stage-1 array, about 270 um, and on a Metal3 column of about 57 um to its load resistor. Magic's extraction, with its coupling capacitors kept, gave o1p 56.3 fF and o1n 53.2 fF against the aim of 30 fF, 13.3 fF of it between the two outputs. The inputs carried 13.8 and 14.4 fF against 10 fF, because the stage-1 pair's 32 fingers of 0.15 um spread each input's track over 31 um in two rows (make extracted, then scripts/net_capacitance.py on the merged netlist). comparator_delay still read 0.313 ns at tt, against 1.1 ns, and channel_delay 0 ps.

## Fix

- Each pair of rows in the tail and stage-1 arrays is drawn with its upper row upside down over one channel of drain and source tracks, which both rows share. Both rows of a pair hold the same units in the same order, so a contact of the lower row and one of the upper row that stand one over the other belong to the same net.
- Bit 4 and bit 3 are drawn as four- and two-finger units, so the third and fourth rows are alike and share their tracks too.
- The stage-1 pair is eight fingers of 0.6 um, not 32 of 0.15 um, so its units are 2 um wide and each input's track is about 10 um long.
- The test_b column moved away from the o1p column, where it had added 3.3 fF.

The outputs now carry 35.0 fF (o1p) and 36.7 fF (o1n), 5.5 fF of it between the two, and the inputs 4.9 and 4.5 fF. Both channels read the same to 0.01 fF, because the sense channel is the unknown channel's mirror image.

## Still open

The outputs stay 5 to 7 fF above the aim of 30 fF. Each still runs on about 135 um of track over five rows and on a 50 um column to its load resistor over the switch rows. Two more free tracks beside each output read 36.1 and 38.0 fF, worse, because the taller rows lengthened the columns, and were not kept. Loads drawn beside the array instead of in the resistor bank would shorten the columns by about 16 um, about 2 fF. The extra load costs delay only: comparator_delay reads 0.31 ns at tt on the extraction, against 1.1 ns.

A drawing that paired the third and fourth rows while they held different units shorted contacts of two nets that stood one over the other in the shared channel. LVS found it. The script now says that such rows must keep every track of the lower row below every track of the upper row.
