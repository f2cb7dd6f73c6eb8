# Instrumentation stage: input network phase at the pins

The input_phase bench drives the reference load and the sense resistor with 100 uA at 1 MHz, reaches the unknown channel through the electrodes and reads the pins' phase difference against the load's own phase. The row allows 0.10 deg. The first cut's network (2 um units, 1.2 pF of lead capacitance across Rin) read 0.66 to 0.70 deg over the corners, and the network of 1 um units and 92 fF lead capacitors read 0.22 to 0.24 deg, so the row was still missed.

## Cause

Each stage's input looked like 0.64 pF a side at 1 MHz, of which 0.37 pF was the lead capacitors across Rin and about 0.30 pF the Rin units' distributed capacitance seen from the input end. The unknown pins are driven through about 1 kohm of electrodes, the sense pins through 400 ohm, so the same input admittance shifts the two channels by different phases. The error grows by about 0.034 deg for each 0.1 pF a side, and it meets 0.10 deg near 0.29 pF.

Gain flatness fixes the input capacitance at four times the feedback side's, because Rin must keep an admittance ratio of exactly 4 with Rf at every frequency. The input capacitance is therefore four lead capacitors plus four arms of units, and both must shrink. A single Rin arm four times as wide would hold the same area with half the perimeter, so its capacitance would no longer be four times Rf's and the gain would not stay flat. The four parallel arms stay.

## Fix

| Part | Before | Now | Why |
|---|---|---|---|
| rppd units, Rf and Rin | 1 um x 389 um, 55 fF each | 0.5 um x 195.5 um, 19 fF each | The kit's minimum width (Rppd.a). A unit's area and capacitance fall with width at the same 100 kohm |
| Lead capacitors, 5 a side | 7.8 um square, 92 fF | 5 um square, 38 fF | About twice a unit's capacitance, and as small as the loop's margin allows |
| Input pair | 64 um / 0.75 um, ng 8, cgg 0.24 pF | 64 um / 0.5 um, ng 8, cgg 0.13 pF | Nearly halves the summing node, so the small lead capacitors still hold the feedback factor |
| Output compensation | 0.8 pF | 1.2 pF | Narrows the noise band that the smaller lead capacitors open |

Each input now shows about 0.25 pF: 0.15 pF of lead capacitance and 0.10 pF of the units' own.

## Failures on the way

Each was met in scratch runs of the loop, gain, noise and input_phase benches on modified copies.

- With 0.5 um units and 31 fF lead capacitors on the old pair, the pins read 0.080 to 0.083 deg, but the differential margin fell to 41.9 deg at ff_hot. The summing node (about 0.3 pF) puts the feedback factor's pole near 4 MHz, well below its zero near 13 MHz (Rf with the lead capacitor), so the loop crosses near 12 MHz in the doublet's phase lag. A smaller summing node and a slightly larger lead capacitor close the doublet.
- A 32 um / 0.75 um pair gave 54 deg of margin, but its open-loop gain fell to 50.0 dB at ff_hot (gm/Id near 12) and its higher gate voltage left the tail 29 mV above saturation at ss_cold. A pair keeps the tail's headroom only near the old W/L or above it. In the loop bench's operating point at ss_cold the tail keeps 63 mV with the old pair, 50 mV with 48 um / 0.75 um, 54 mV with 56 um / 0.5 um and 59 mV with 64 um / 0.5 um.
- The 56 um / 0.5 um pair met every row of the stage, but in the headroom bench at ss_cold it left the tail only 47.6 mV, below the 50 mV that the headroom row asks of every biased device (run folder v56_headroom). The pair is now 64 um / 0.5 um, the old width at two thirds of the length. Its W/L of 128 lowers the gate voltage, and its gm at ss_cold is 2.00 mS against 1.81 mS before (gm/Id 18.3 at tt).
- The channel's input noise rose from 227 to 303 uV rms at tt with 0.8 pF of compensation (56 um / 0.5 um pair). The resistors make about 80% of it, and with flat gain their noise reaches the output through Rf in parallel with its lead capacitor, so its band ends near 1/(2 pi Rf Cf): 4.3 MHz before and about 10 MHz now. The pin phase row sets Cf, so the band cannot return to 4.3 MHz. The 1.2 pF compensation lowers the gain-bandwidth from 170 to 140 MHz and the noise by 5%. 1.35 pF would save only 2% more.

## Results

Every figure comes from the schematic with estimated wire loads, through `signoff sim` on this version without mismatch unless a sample count is given. The run folders are under `build/s/`, which is not committed.

| Row | Limit | tt | ss_cold | ff_hot | Run folder |
|---|---|---|---|---|---|
| input_phase (deg) | at most 0.10 | 0.082 | 0.085 | 0.081 | final_input_phase |
| input_phase_stage (deg), reported | | 0.084 | 0.087 | 0.085 | final_input_phase |
| pin phase at 50 kHz (deg), printed | | 0.210 | 0.190 | 0.231 | final_input_phase |
| ia_gain | 3.88 to 4.12 | 3.971 | 3.977 | 3.956 | final_gain |
| ia_dm_phase_margin (deg) | at least 45 | 56.9 | 61.3 | 51.7 | final_loop |
| ia_cm_phase_margin (deg) | at least 45 | 60.6 | 59.8 | 65.0 | final_loop |
| open-loop gain (dB), printed | | 54.3 | 54.1 | 53.0 | final_loop |
| gain-bandwidth (MHz), printed | | 144 | 135 | 142 | final_loop |
| input_noise (uV rms), reported | | 288 | 260 | 330 | final_noise |
| phase_jitter (deg rms), reported | | 0.103 | 0.093 | 0.118 | final_noise |

At the crossings (`signoff sim benches/crossings.toml input_phase`, run folder final_crossings) the pins read 0.086 deg at ss_cold_high, 0.082 at ff_hot_low, 0.078 at ss_fast_passives and 0.088 at ff_slow_passives. The gain there is 3.950 to 3.983 and the differential margin 51.5 to 61.9 deg (final_crossings_gain, final_crossings_loop).

Before the change the same benches read 0.229, 0.235 and 0.223 deg for input_phase, 3.984, 3.993 and 3.966 for the gain, 89.5, 92.3 and 81.6 deg of differential margin, and 227, 203 and 264 uV rms of noise (run folders base_ip, base_gain, base_loop and base_noise, and base_ip_ff for input_phase at ff_hot, run on a copy of the tree with the earlier stage).

The whole circuit's function bench at tt ran through (run folder final_function). It reads 1.335 deg for the load's 1.013 deg, an error of 0.32 deg against 0.44 deg before, with codes 31 and 31, and the magnitude within 3.06% against 2.73% before, because the gain at 1 MHz is 0.3% lower. It took 45 CPU minutes at 3.5 Newton iterations a time point as before, on a machine with a load average of 8.

Over 16 mismatch samples at tt the gain spreads by 0.07% (one sigma) with the 0.5 um units, against 0.03% with the 1 um units (run folders final_gain_mc and base_gain_mc).

The noise is a quarter higher at every corner. At 3 sigma the phase jitter of one measurement at 40 mV is 0.35 deg at ff_hot, the whole of the phase budget's noise line (0.35 deg at 40/40 mV).

## Headroom

The headroom bench reads 76.8 mV at tt and -28.0 mV at ff_hot as before, where the stage's least margin is 61.0 mV on its bottom sources (run folder final_headroom). At ss_cold the bench now stops with a too small time step at the search's first read point (6 us, "trouble with node ibias"), so the row has no figure there. The run with the 56 um / 0.5 um pair went through. In the noise bench's operating point at ss_cold, where the whole circuit runs with test low, the stage's tail keeps 53.9 mV above saturation, against 57.6 mV before and 48.5 mV with the 56 um / 0.5 um pair (which read 47.6 mV in the headroom bench).

## What remains

At 50 kHz the pins still differ by 0.19 to 0.23 deg, set by the electrodes' 10 nF against the stages' 200 kohm differential input resistance. The row judges 1 MHz only, and the smaller input capacitance cancels less of the 50 kHz error than before (0.18 to 0.22 deg).
