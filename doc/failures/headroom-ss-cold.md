# Headroom misses at ss_cold

With the device list in place, the headroom bench at ss_cold (schematic, 1.08 V, 0 C, codes 31 and 31) read -55.6 mV against the specification's 50 mV. The judged devices below 50 mV are in the table.

| Device | Role | Vds (V) | Vdsat (V) | Current | Margin |
|---|---|---|---|---|---|
| both comparators, rail converter tail (xyp_t) | mirror | 0.086 | 0.141 | 7.4 uA | -55.6 mV |
| bias, cascode of the PMOS reference's copy (xnpcas) | cascode | 0.139 | 0.114 | 10.0 uA | 25.6 mV |
| both comparators, stage-1 tail (xs1_tail) | mirror | 0.171 | 0.144 | 29.0 uA | 26.6 mV |
| both comparators, trim cell tails (xu0_t to xu5_t) | mirror | 0.194 | 0.144 | 0.46 to 14.6 uA | 49.7 mV |

## Causes

A rail converter was an NMOS pair into a PMOS mirror, whose output device also drove the output. When the output rests low, that device is in triode, and in steady state the mirror passes it only the other side's current, so each input device carries half the tail current and the tail node sits one Vgs below stage 6's low output. With stage 6 fully switched that output is vdd less 24 uA through 25 kohm, 0.41 V at ss_cold, and in a block run the tail collapsed to 0.02 V with 2.8 uA of its 10 uA. At balance the whole circuit left it at 0.086 V.

The bias cascode's drain is pbias, one PMOS diode (0.54 V) below the 1.08 V supply, and its source was held at nbias (0.40 V) by a twin of the stacked diode, which left it 0.14 V.

The stage-1 pair and the trim pairs need 0.47 V of Vgs from an input common mode near 0.64 V, which leaves their tails 0.17 to 0.19 V, against a Vdsat of 0.144 V at the tail reference's 2.5 uA a square.

## Fixes

| Block | Change | Effect at ss_cold |
|---|---|---|
| comparator | Each rail converter loads both input devices with PMOS diodes. One side's copy sources into the output and the other's is folded through an NMOS mirror to sink from it, with a 0.5 uA bleed on each diode | the tail node follows the higher input, 0.37 V with stage 6 fully switched, and the output still swings from 5 mV to 1.07 V |
| comparator | Every tail finger and the tail reference 2.25/3 instead of 0.75/4, the same ratios | tail Vdsat 0.113 V instead of 0.144 V |
| bias | Stacked diode three times its twin's width, so the cascode's Vgs is 35 to 40 mV larger and the copy's drain sits that much below nbias | cascode 0.175 V of Vds |
| bias | PMOS reference's copy 4.06 um instead of 4 um | makes up the 1.2% that the lower drain cost |

The tails take 2.25 times their former area, about 0.0006 mm² for each comparator. The converters add six devices each, and each comparator draws 328 uW at tt against 302 uW before (comparator_delay bench at tt, run folders build/s/delay5 and, for the former circuit, build/scratch/proj/build/s/dbase).

A first fix kept the single mirror load and instead cut stage 6's load to 16 kohm and widened the converter's input devices to 4/0.5, which held the tail node at 0.24 V at ss_cold. At ff_hot it held the node, and with it the output's low level, at 0.60 V, just under the output inverter's threshold. The comparator_delay bench then read 5.7 ns at ff_hot against 1.1 ns (run folder build/s/delay4). With one mirror load the output's low level is the tail node, so no sizing keeps it both above the tail's Vdsat at ss_cold and well below vdd/2 at ff_hot.

## Figures after the fix

Schematic, signoff sim headroom at each corner, run folder build/s/hr5, codes 31 and 31.

| Corner | Headroom | Least device | Stage-1 tail | Trim tails | Bias cascode | Converter tails |
|---|---|---|---|---|---|---|
| tt | 67.5 mV | integrator, follower drive | 186.9 mV | 191.0 mV | 280.4 mV | 304.0 mV |
| ss_cold | 55.8 mV | integrator, top of the sink stack (xsink0) | 58.4 mV | 81.2 mV | 62.0 mV | 206.3 mV |
| ff_hot | 57.2 mV | integrator, follower's mirror copy | 311.8 mV | 312.5 mV | 520.6 mV | 411.0 mV |

## A stop on the way

The first fix above, with an integrator since revised, stopped the ss_cold run at 0.58 us of the supply ramp with "Timestep too small", trouble with node rst (run folder build/s/hr1). Saved nodes show the sequencer's flops taking a clock edge there at about 0.6 V of supply. With the former comparator, or with only the tail change or only that converter change, the same deck ran through, and with the present integrator the whole change runs through. The stop therefore follows small changes anywhere in the circuit and is no sign of a fault in the resized blocks. It is the marginal convergence of the kit flops that the note Whole-circuit transient stopped at clean edges describes.

## Crossings

Schematic, `signoff sim benches/crossings.toml headroom` at the four crossings without mismatch, run folder build/crossings/headroom, codes 31 and 31.

| Crossing | Headroom | Least device |
|---|---|---|
| ss_cold_high | 95.7 mV | integrator, follower drive |
| ff_hot_low | 28.1 mV (missed) | integrator, follower drive, as the note Headroom misses at ff_hot gives |
| ss_fast_passives | 47.7 mV (missed) | both instrumentation stages' tails (xm_tail), then both comparators' stage-1 tails at 49.7 mV |
| ff_slow_passives | 57.3 mV | integrator, follower's mirror copy |

cm_ia sits 10 uA across a 10 kohm rppd Thevenin above vdd/2, so with fast passives it falls by about 10 mV. The comparators' stage-1 pairs take their common mode from cm_ia through the coupling networks, and their tail keeps 0.162 V against its Vdsat of 0.113 V. The stages' summing nodes sit near (4 vcm + cm_ia)/5, and their tails keep 0.171 V, against 0.177 V at ss_cold, with a Vdsat of 0.124 V. An earlier run read 49.6 mV at this crossing from the stage-1 tails, before the stage's present input pair.

Two changes were tried on copies, at ss_fast_passives and ss_cold (run folders build/scratch/hr_iatail and build/scratch/hr_cmp3).

| Change | Stage tails, ss_fast_passives | Stage-1 tails, ss_fast_passives | Headroom, ss_fast_passives | Headroom, ss_cold |
|---|---|---|---|---|
| none | 47.7 mV | 49.7 mV | 47.7 mV | 53.0 mV |
| stage tail and its diode at half density (368/1 in 46 fingers, diode 16/1 in two) | 58.4 mV | 49.7 mV | 49.7 mV | 55.8 mV |
| every comparator tail finger and the tail reference 3/3 instead of 2.25/3 | 47.7 mV | 52.6 mV | 47.7 mV | 53.0 mV |

Tail fingers of 3/2 instead of 2.25/3 gave the stage-1 tail about 7 mV more in an earlier block run, but at that shorter L the tail current moved by 7% between the corners. With both changes of the table, the next device would be the stages' top sources at 50.8 mV, which meets the crossing by 0.8 mV. Neither change is made. The stage tail would need the stage's and the whole circuit's rows run again, and the comparator tails move the trim step, the offset, the delay and the drawn pair for 2.9 mV. The crossing is listed as a miss in the README's results.
