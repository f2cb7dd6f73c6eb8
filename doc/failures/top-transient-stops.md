# Whole-circuit transient stopped at clean edges

The function deck stopped with a too small time step at 20.7 us, and the phase decks and the 50 kHz window deck at other clean edges, once the sequencer counted. The node that ngspice named (rst, ibias or nbias) did not move at the stop. Three causes were found.

| Cause | Fix |
|---|---|
| The clean path's Schmitt trigger snapped with nothing to bound it | A hysteretic pair with a tail current and load capacitance (see the note on the clean path) |
| The kit flops' latches swing about 1 fC, below ngspice's default chgtol of 10 fC, so they could flip inside one time step while their clock stood still | The whole-circuit decks set chgtol to 1e-15 |
| gated rose one gate delay before gatedb fell, so both steering devices were off at each pulse start and the integrator's tail node flew | Cross-coupled nors drive the pair, so the side that turns on switches first |

With all three the function deck runs through its 43 us at tt and at ff_hot (schematic, reltol 1e-4), at 36 to 39 CPU minutes a run. The node shunt of 10 Gohm is no longer needed and is gone. A run with it took the same time and read 2.27 deg where the run without it read 2.33 deg, since the shunt also leaks from the integrator (both with the earlier steering drive).

Three stops remain, and they set the next work on robustness and speed. The function deck at ss_cold stops at 30.03 us, 30 ns after a rising sense crossing in the XOR window. The same deck at tt with reltol 1e-3 stops at 7.53 us. A copy of the 50 kHz window deck without its noise source, with the earlier steering drive, which that deck leaves unloaded, stops at 280.06 us as the clean pair switches, with the mirror node of its rail output named. Inner nodes saved there show a smooth switching trajectory with 0.7 ns steps and no flop moving, so the cause is not found yet. The same deck with its noise runs through.

## Stops that move

With the coupling networks, the follower and the smaller input network in place, the stops still come and go with inputs that should not matter. Saved nodes show each stop as the sense comparator's clean pair switches (hout crossing mid-supply, then the first inverter after it), while no flop has moved yet. ngspice names ibias or rst, and OSDI warnings that the rppd resistors' internal voltages exceed their range appear just before, so the Newton iterations there run far out. These runs were made at tt unless named, on the schematic:

| Deck | reltol | Change | Result |
|---|---|---|---|
| function | 1e-3 | bleed in the clean path's mirror | stops at 7.53 us |
| function | 1e-3 | also 20 fF on hout | runs through 12 us in one form, stops at 10.01 us in another |
| function | 1e-3 | 1 pF on the ibias pin instead | stops at 27.5 us |
| function | 1e-3 | Newton limit itl4 of 40 | stops at 7.53 us |
| function | 1e-4 | trtol of 20 | stops at 10.02 us |
| function, ss_cold | 1e-4 | none | stops at 21.02 us |
| function, ss_cold | 1e-4 | 20 fF on hout, or 1 pF on the ibias pin | each runs through 23 us |
| function, merged circuit | 1e-4 | none | stops at 23.02 us |
| function, merged circuit | 1e-4 | 1 pF on the ibias pin and breakpoints at the search's reads | runs through, 0.44 deg and 2.73% |
| function, merged circuit | 1e-4 | bias current from a PMOS mirror as well | stops at 22.02 us |

The committed decks are the form that ran through at tt. Because ngspice is deterministic, CI repeats that run, but a deck that runs through at one corner or sample does not show that the next one will. Finding the state that sends the iterations out, and removing it, is the next work on the decks.
