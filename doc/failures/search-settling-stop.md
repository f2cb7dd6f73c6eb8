# Search stopped while a comparator settled at balance

With the co-simulated sequencer, phase_equal's second mismatch sample at tt stopped with a too small time step inside the trim search's transient, before its first read: at 1.06 us with reltol 2e-4 and at 4.56 us with reltol 1e-4. Nodes saved around the stop at 4.56 us show the sense comparator with its inputs tied by test and code 32 on its trim pins. Its chain sat within a fraction of a millivolt of its threshold while the coupling network's common mode settled through the 100 kohm ties, and it drifted through the threshold there. o6n and o6p crossed within three steps of about 2 ns, the rail converter's output then fell from 1.18 V, and the Newton iterations failed in the next step. ngspice retries a failed step of the kit's OSDI models from the failed iterate (the note on the whole-circuit transient stops), so that failure ended the run. Sample 1 at tt, whose comparators sat farther from balance, ran through.

The harness now holds code 63 on both channels until 5.3 us in every whole-circuit transient. In the search the chains then sit at a rail while the network settles, and code 32 arrives at 5.3 us through the trim pins' 1 kohm and 1 pF lines as an edge, 0.7 us before the first read. In the measurement the held codes arrive at 5.3 us, just after test falls at a peak of the excitation, when every comparator is driven far from its threshold. The code that the search finds is unchanged, because the hold ends before the first read.

Before the hold, samples 3 and 4 at tt ran through but slowly: sample 3 took 1,218 CPU seconds and 84,753 time points, twice sample 1's, and sample 4 was stopped after more than 22 CPU minutes. With the hold they took 695 and 888 CPU seconds (signoff sim phase_equal at tt with 4 samples, schematic, eight runs at a time on the machine), so their comparators had lingered near balance in the same way.
