# Back end added charge to narrow pulses

The back end read a 1.0 deg lag as 1.223 deg and a 0.5 deg lag as 0.838 deg at tt, while it read 19.4 deg within 0.005 deg. The error grew as the pulses narrowed, 0.07, 0.22 and 0.34 deg at 3.0, 1.0 and 0.5 deg, so it was no fixed charge per pulse. In the whole circuit it was about 0.23 of the 0.40 deg that the function deck read at tt.

## Cause

The integrator steered its tail with a small PMOS pair, each side with a cascode below it whose gate sat on the cascode line. The cascode of the off side kept conducting in weak inversion, so it drained its source node from 0.90 V to 0.68 V in the 0.5 us between pulses. At the next pulse start the tail refilled that node, about 0.7 fC, in 0.2 ns and dipped 17 mV. The range current then recharged the tail with a time constant of a few ns, set by the tail's capacitance and the steering device's gm. After a wide pulse the capacitor side paid the recharge back. After a narrow one the dummy side paid it, so the capacitor kept the extra charge.

A copy whose cascode gates an ideal source drove to vdd with their own steering inputs read 0.518, 1.012, 3.001 and 19.397 deg at tt, which located the cause.

## Fix

The cascodes are now the steering pair. Each cascode's gate is switched between the cascode line and vdd by an output stage whose low rail is the line, behind a buffer of its own side's input, so the nors' order holds and one side always conducts. No node floats, and the tail sits one cascode Vsg above the line whichever side conducts.

The first drafts failed in these ways, each on the back-end bench at tt unless named.

| Draft | Figure | Cause | Change |
|---|---|---|---|
| Switched cascode gates, line fed through the reference diode | 19.4 deg read as 18.57 deg | Each falling gate pulls about 3 fC into the line, and that charge came out of the range current, more in the XOR window | The line takes its current from a copy of the reference diode, and the reference diode has a sink of its own |
| Line decoupled to vdd | window opened with the bias still moving | The 1 pF held the line high for over 1 us after the supply ramp | Decouple to vss |
| Steering pair kept, cascode gates one inverter from the other side's input | -0.09 deg at 19.4, 3.0 and 1.0 deg | The gate's rise lifts the off node 0.3 V above the tail, and a steering device that turned on before its cascode let that charge flow back into the tail | Drop the steering pair and steer with the cascodes |
| Cascodes as the pair, 1 pF on the line | -0.073, -0.075, -0.049, -0.030 deg at 19.4, 3.0, 1.0, 0.5 deg | Each edge kicks the line 3 mV and the tail follows it, which takes 0.15 fC from the side turning on | 4 pF on the line |
| 4 pF, 1u pull-down to the line | -0.063 and -0.091 deg at 1.0 and 0.5 deg at ff_hot | The cascode gate fell too slowly and took charge from narrow pulses | 2u pull-down and 0.6u pull-up |

## Result

The back-end bench, now in CI at every corner, reads the following errors in degrees (schematic, `signoff sim signoff/wold_phase.toml back_end --corner tt,ss_cold,ff_hot`, about 2.5 CPU minutes a run).

| Corner | 19.4 deg | 3.0 deg | 1.0 deg | 0.5 deg |
|---|---|---|---|---|
| tt | -0.029 | -0.023 | +0.001 | +0.018 |
| ss_cold | -0.003 | -0.003 | +0.012 | see the README |
| ff_hot | -0.032 | -0.030 | -0.030 | -0.031 |

About -0.03 deg at every lag is a fixed width of about 0.08 ns a pulse, most of it the sequencer's gating, whose output is 0.1 ns narrower than the XOR pulse.

With mismatch the error spreads further. Four samples at tt read -0.040, -0.030, -0.026 and +0.062 deg at 1.0 deg and -0.098 to +0.076 deg at 19.4 deg (`--samples 4`). The old back end spread as far, -0.120 to +0.113 deg at 19.4 deg on the same seeds. The threshold mismatch of the two cascodes moves the tail when the current changes sides, and the tail's charge goes to the side turning on. The back_end_narrow row is judged without mismatch, and the whole-circuit phase rows, which run with mismatch, carry this spread.
