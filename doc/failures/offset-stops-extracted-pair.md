# Offset bench stopped on the extracted pair

With the whole circuit on the extracted comparator pair, the offset bench stopped twice at ff_hot with "timestep too small", trouble at node ibias.

| Run | Step limit of the search | Where it stopped |
|---|---|---|
| ff_hot without mismatch (run folder build/runs/offset2.ff_hot) | 10 ns | electrode run, 10.63 us, 0.13 us after code 63 followed the last search step |
| ff_hot sample 17 of a 30-sample run (run folder build/runs/offset_mc.ff_hot) | 5 ns | first run, 12.46 us, while the comparators crossed on the triangle that reads the held code's threshold |
| tt sample 24 in CI, with the bias decouplers | 5 ns | first run, 10.72 us, 17 ns after test began to fall |
| tt sample 8 in CI, with the bias decouplers | 10 ns in the corner run | corner run, 15.42 us |
| tt sample 26 in CI, with chgtol at 1 fC | 10 ns in the corner run | corner run, 16.91 us, as the unknown channel's clean copy switched |

## Cause

Both stops fell where the comparators switched, the hazard that ngspice's retry of a failed Newton step from its failed iterate makes of any fast event. The drawn pair couples each comparator's rail-swinging nodes into the bias lines, 4.1 fF from each o6n and 1.3 fF from each yp into nbias and 3.1 fF from each outb_m into pbias (make extracted, scripts/net_capacitance.py and its breakdown). nbias and pbias are held only by their diodes, about 10 to 15 kohm, with about 60 to 90 fF, so each output edge kicked them by tens of millivolts, and the ibias node behind the reference diode took the Newton trouble.

## Fix

- The offset bench's search runs at a 5 ns step limit, as the phase decks' search does. The ff_hot run without mismatch then runs through (run folder build/runs/offset3.ff_hot).
- The offset bench sets chgtol to 1 fC, a tenth of ngspice's default. Both CI samples then ran through on copies of their runs, where a larger Newton iteration limit (itl4 of 100) had left sample 24 stopping at the same instant. The notes record the same cure for the kit flops' latches, whose inner nodes swung less charge than the default tolerance watches; the extracted pair has many such small nodes.
- The bias block holds nbias and pbias with 1 pF cap_cmim each, which cuts an edge's kick to a few millivolts. Sample 17 at ff_hot runs through with the decouplers on a copy of its run (one copy with 2 pF ideal capacitors and one with the two cap_cmim). Adding the two devices moves the mismatch draws of the devices after them, so that copy is not the same sample: its codes were 34 and 24 where the stopped run had 27 and 20.
- With chgtol at 1 fC, tt sample 26 stopped where it had run through before. Its saved nodes showed the event: the clean copy's first inverter, a minimum 0.15/0.13 and 0.3/0.13 um pair driven by hout's slow ramp, took clean_m from 0.003 to 0.39 V in one 1.6 ns step. With 0.5 um gates on that inverter the copy of the run went through, and so did one with 10 fF on clean_m instead. The inverter now has 0.5 um gates in the schematic and the drawing.

## Still open

In the CI run with these fixes one of the four samples of the offset_electrodes bench (tt sample 1), which only reports, stopped at 11.04 us, after its search, where that bench keeps a 2 us step limit and the default chgtol. A copy of the run with chgtol at 1 fC ran through and read 0.188 mV. The bench was not changed after that run, so the reported row stands on three samples.
