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

## The cause

When the Newton iterations of a time point fail, ngspice retries the point with a step one eighth as long, but it leaves the solution vector at the failed attempt's last iterate. Its own device models start a retry from their stored states, while the kit's OSDI models (PSP 103 and r3_cmc) evaluate at that vector. So after one failed attempt every retry starts from an iterate that can be volts away, each shorter step fails as well, and ngspice gives up with the first node in its list (ibias or rst), which says nothing about the cause. An iteration limit of 100 instead of 10 did not move the offset bench's stop at 10.5 us, which fits a diverged start and not a slow one.

So the question is what makes the first attempt fail. Saved nodes of copies of the stopping runs show each time an event that had to complete within one step.

| Run (schematic, tt) | Steps before the stop | Event in the failing step |
|---|---|---|
| function, reltol 1e-3, stop at 7.52 us | 5 ns each, the deck's print step, which bounds the step | the sense comparator's clean pair at its fold, ha less hb passing zero at 13 mV/ns |
| the same with 0.38 pF on ha and hb, stop at 12.50 us | 5 ns each | the main path's stages 4 to 6 switching, o4 moving 0.18 V a step |
| offset, sample 1, stop at 10.5 us | the first step after the search's last stop | six trim bits altered at once through 100 ohm |

Beyond a fold a bistable stage regenerates with a time constant of its capacitance over its net negative conductance, about 0.5 ns in the clean pair as first drawn. Backward-difference steps longer than that time constant give a Jacobian that is singular or of the wrong sign there, so Newton must land on the far state in one step. Three changes follow from that.

| Change | Reason |
|---|---|
| The clean pair's tail falls from 5 to 1 uA and its two capacitors grow from 24 fF to 0.38 pF | its regeneration time constant grows to about 30 ns, three times the 10 ns step limit of the offset bench and the search |
| The function and phase decks limit the step to 2 ns, the search and the offset bench to 10 ns | the main path has no fold, but at 5 ns a step carried the last stages' whole swing |
| The trim pins are driven through 1 kohm and 1 pF in the offset bench too, as in the harness | a code altered at a stop then arrives as an edge |

Other remedies only moved the stops. Plain resistors in place of every rppd and rhigh (a diagnostic copy only) moved the reltol 1e-3 stop from 7.52 to 26.02 us, and in place of the rhigh units or of the rppd units alone to 18.02 us. vntol of 10 uV with abstol of 10 pA moved it to 7.520 us. A 2 ns step with the first clean pair stopped at 9.52 us, and with the 0.38 pF pair but a 5 uA tail (a 5 ns time constant) at 7.55 us, where a 1 ns step ran on. KLU instead of Sparse ran several times slower and was stopped.

## What remains at reltol 1e-3

With the slowed clean pair and the 2 ns step, the function deck at tt with reltol 1e-3 ran the search and stopped at 8.22 us, about 0.2 us after the first window opened (build/s/fn_r3). Saved nodes show hout rising at about 30 mV/ns, because the clean pair now has 1 uA to drive it, and the first inverter after it (0.3/0.15 um) taking clean_m from 1.14 to 0.68 V within two 2 ns steps, with s_clean and the sequencer's flops next. So a high-gain stage whose input is slow is the next event that must not fall within one step. At reltol 1e-4 the truncation error keeps the steps near 0.7 ns there, and the decks in CI run through. Giving the clean path's rail output a faster edge, for example a second small gain stage between hout and the inverters, is the next step towards reltol 1e-3.
