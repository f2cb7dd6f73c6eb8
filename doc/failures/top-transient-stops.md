# Whole-circuit transient stopped at clean edges

The function deck stopped with a too small time step at 20.7 us, and the phase decks and the 50 kHz window deck at other clean edges, once the sequencer counted. The node that ngspice named (rst, ibias or nbias) did not move at the stop. Three causes were found.

| Cause | Fix |
|---|---|
| The clean path's Schmitt trigger snapped with nothing to bound it | A hysteretic pair with a tail current and load capacitance (see the note on the clean path) |
| The kit flops' latches swing about 1 fC, below ngspice's default chgtol of 10 fC, so they could flip inside one time step while their clock stood still | The whole-circuit decks set chgtol to 1e-15 |
| gated rose one gate delay before gatedb fell, so both steering devices were off at each pulse start and the integrator's tail node flew | Cross-coupled nors drive the pair, so the side that turns on switches first |

With all three the function deck runs through its 43 us at tt and at ff_hot (schematic, reltol 1e-4), at 36 to 39 CPU minutes a run. The node shunt of 10 Gohm is no longer needed and is gone. A run with it took the same time and read 2.27 deg where the run without it read 2.33 deg, since the shunt also leaks from the integrator (both with the earlier steering drive).

Three stops remain, and they set the next work on robustness and speed. The function deck at ss_cold stops at 30.03 us, 30 ns after a rising sense crossing in the XOR window. The same deck at tt with reltol 1e-3 stops at 7.53 us. A copy of the 50 kHz window deck without its noise source, with the earlier steering drive, which that deck leaves unloaded, stops at 280.06 us as the clean pair switches, with the mirror node of its rail output named. Inner nodes saved there show a smooth switching trajectory with 0.7 ns steps and no flop moving, so the cause is not found yet. The same deck with its noise runs through.
