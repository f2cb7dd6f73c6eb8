# Offset bench stopped at slow crossings and at altered pins

The first transient offset bench loaded each stage with its rectifier, as in the macro. With a 2 mV triangle of 2 us period at the channel input, which crosses at 16 uV/ns at the comparator input, ngspice stopped with a too small time step ("trouble with node ibias") at the unknown comparator's first crossing, while the main path's last stage was halfway through its swing and before u had moved. The same deck without the rectifiers ran through, and so did the 10 mV triangle of 4 us period (40 uV/ns at the comparator) with them. The coupling network keeps the rectifiers' load on the stage from the comparator's threshold, so the offset benches now leave them out and load u, ub, s and sb with 20 fF for the gates that they drive. In operation the slowest crossing (20 mV at 50 kHz) is 25 uV/ns at the comparator input, so the 50 kHz whole-circuit run is where the rectifiers' kickback at a crossing has to be watched.

The bench also stopped at levels altered at a stop, in one mismatch sample in eight: a trim code altered after a long quiet time step, and test released as a step or as a 10 ns edge. Trim pins behind a 10 ns RC stopped it too. Each stop of the search now falls on a corner of the triangle source, where ngspice takes a short step, the trim pins are driven through 100 ohm as in the whole-circuit harness, and test is released by a pwl ramp that ngspice sees as breakpoints. In another sample it stopped as test fell, until the ibias pin was given 1 pF for its pad and line, so that the ideal 10 uA no longer drives a bare node. These stops move with the sample and the corner, so a clean run of eight samples does not prove the next thirty. With those changes alone it still stopped in two of nine runs at tt, one at a code altered at 16 us and one as test fell. Both ran through with the time step limited to 0.2 us, which the deck now sets, at about 30% more CPU time. The stop as test falls is not mended. With the step limited and code 63 held while test falls, so that no comparator sits at balance then, two of eight samples at tt (3 and 7) still stopped within 25 ns of the start of test's 100 ns ramp, in the trim condition's run or in the corner's, with "trouble with node ibias". Each sample that stops leaves the offset rows unmeasured, so the bench must run through before the rows count.
