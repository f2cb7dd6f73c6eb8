# Offset bench read an electrode shift without mismatch

The first transient offset bench took each channel's threshold as the mean of the pin voltage at the two switching instants, less the pins' mean over the same period, and read each trim condition in the first period of a train entered at a peak. Without mismatch it printed an electrode shift of 0.063 mV against the 0.05 mV row, where the stage has no offset and the shift must be near zero. Two things caused it. The pins' mean over a period of a train that starts with a step is not their DC level once a 100.5 kohm source and the stage's input network filter the step, and the stage's slow settling after the entry step still moved the first crossing 0.2 us later. The bench now subtracts the pins' quiet level just before each train and reads the second period of a two-period train, and the same case reads a shift of 3 uV. The sense channel, whose source does not change, moves by the same few uV between the two reads, which is the bench's own repeatability.
