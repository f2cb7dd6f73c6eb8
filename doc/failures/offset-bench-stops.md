# Offset bench stopped at slow crossings and at altered pins

The first transient offset bench loaded each stage with its rectifier, as in the macro. With a 2 mV triangle of 2 us period at the channel input, which crosses at 16 uV/ns at the comparator input, ngspice stopped with a too small time step ("trouble with node ibias") at the unknown comparator's first crossing, while the main path's last stage was halfway through its swing and before u had moved. The same deck without the rectifiers ran through, and so did the 10 mV triangle of 4 us period (40 uV/ns at the comparator) with them. The coupling network keeps the rectifiers' load on the stage from the comparator's threshold, so the offset benches now leave them out and load u, ub, s and sb with 20 fF for the gates that they drive. In operation the slowest crossing (20 mV at 50 kHz) is 25 uV/ns at the comparator input, so the 50 kHz whole-circuit run is where the rectifiers' kickback at a crossing has to be watched.

The bench also stopped at levels altered at a stop, in one mismatch sample in eight: a trim code altered after a long quiet time step, and test released as a step or as a 10 ns edge. Trim pins behind a 10 ns RC stopped it too. Each stop of the search now falls on a corner of the triangle source, where ngspice takes a short step, the trim pins are driven through 100 ohm as in the whole-circuit harness, and test is released by a pwl ramp that ngspice sees as breakpoints. In another sample it stopped as test fell, until the ibias pin was given 1 pF for its pad and line, so that the ideal 10 uA no longer drives a bare node. These stops move with the sample and the corner, so a clean run of eight samples does not prove the next thirty. With those changes alone it still stopped in two of nine runs at tt, one at a code altered at 16 us and one as test fell. Both ran through with the time step limited to 0.2 us, which the deck now sets, at about 30% more CPU time. The stop as test falls is not mended. With the step limited and code 63 held while test falls, so that no comparator sits at balance then, two of eight samples at tt (3 and 7) still stopped within 25 ns of the start of test's 100 ns ramp, in the trim condition's run or in the corner's, with "trouble with node ibias". Each sample that stops leaves the offset rows unmeasured, so the bench must run through before the rows count.

## Test released by a slower ramp

With test released by a 1 us ramp from 10.5 us and every later time of the deck moved by 1 us, samples 3 and 7 at tt ran through both transients, and so did samples 1, 2, 4, 6 and 8 and the run without mismatch. Sample 5 stopped at 20.85 us in a 4 mV train that read the electrode case right after the source change, a train that the bench no longer has.

With the electrode run of the next section added, sample 1 at tt stopped at 10.5 us in the first run, at the stop where the search ends and code 63 is applied. It stopped there with the ramp beginning at that stop and again with the ramp begun 0.2 us later, which the bench keeps. That stop is not mended. It came in with changes to the netlist that leave the first run's waveforms as they were (a separate drive for the unknown channel's test tie, a scale on the triangle), so like the earlier stops it depends on the order of the matrix and not on the circuit's state. Save the inner nodes of the comparator pair and the bias block around 10.5 us in a copy of that sample's run folder to find the node that fails.

The slower ramp did not carry ss_cold through. With the models at ss and the trim condition's 27 C and 1.2 V, samples 3 and 4 stopped 0.34 us into the ramp (11.04 us, test near 0.69 V), sample 3 in the first run and sample 4 in the second, and the run without mismatch stopped at 15.36 us in the first run's code-32 train. Samples 1 and 2 ran through, and at ff_hot samples 1 to 4 and the run without mismatch ran through. So the 100 ns ramp stopped at its start and the 0.8 us ramp stops where test passes the logic threshold, and the cause is still to be found in the circuit's state at those instants, not in the ramp's length.

## Electrode case without the wait

You cannot simply read the electrode case right after the source change. Read 0.7 us after it, the unknown channel's offset at tt differed from its value 400 us later by the amounts in the table. The run without mismatch differed by 0.2 uV.

| Sample at tt | Read at once less read after 400 us (mV) |
|---|---|
| 1 | 0.299 |
| 2 | -0.353 |
| 3 | -0.025 |
| 4 | -0.961 |
| 6 | 0.505 |
| 7 | 0.301 |
| 8 | -0.166 |

The source change moves the stage's DC output by the stage offset's share, and the coupling network passes that step and lets it decay with its 56 us. The bench now reads the electrode case in a second run of the trim condition instead. That run has the electrodes' 100.5 kohm in place from the start and holds the unknown channel's test tie open, so the network charges to the stage's output with that source while test is high. It repeats the search and the code sequence of the first run, so both runs pass the same history, and it reads the held code at twice the first run's amplitude at the same time after test falls. With test low the circuit is the same in both runs. The second run gave the same electrode_shift_mv as the 400 us wait within 2.2 uV.

| Sample at tt | Second run (mV) | After 400 us (mV) |
|---|---|---|
| No mismatch | 0.0001 | 0.0004 |
| 2 | 0.0004 | 0.0000 |
| 3 | 0.0004 | 0.0002 |
| 4 | 0.0019 | 0.0013 |
| 6 | 0.0003 | 0.0025 |
| 7 | 0.0003 | 0.0001 |
| 8 | 0.0020 | 0.0008 |

The second run does not cut the cost. Both decks took about 54000 Newton iterations a sample at tt (ngspice's `rusage all`), because the 400 us wait at the 0.2 us step limit took only some 2000 of about 10000 time points, and the second run takes as many. A run cost 173 to 194 CPU seconds a sample at tt with the machine loaded by other simulations, and 128 s without mismatch, against a budget of 60 s. The search, the trains' crossings and the corner's 32 us of 20 mV trains hold the rest, which was not split further.

## Cause and fix

The stops were traced in the note on the whole-circuit transient stops: a failed Newton step of the kit's OSDI devices is retried from the failed iterate, so an event that had to complete within one step stopped the run for good. In this bench the first of them was the search's last stop at 10.5 us in sample 1 at tt, where code 63 was applied through 100 ohm and six trim gates had to move within the first step. With the trim pins driven through 1 kohm and 1 pF, as the harness drives them, that sample ran through, but of sixteen runs at tt and ss_cold sample 7 at tt (18.19 us) and samples 1 and 5 at ss_cold (28.5 and 21.8 us) still stopped at slow crossings, where the step was up to 0.2 us. With the clean pair's regeneration slowed to about 30 ns and the step limited to 10 ns, those three samples ran through.
