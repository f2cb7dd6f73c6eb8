# Headroom misses at ss_cold

With the device list in place, the headroom bench at ss_cold (schematic, 1.08 V, 0 C, codes 31 and 31) reads -14.5 mV against the specification's 50 mV. The judged devices below 50 mV are in the table. No circuit was changed with this bench, so the misses stand until the blocks are resized.

| Device | Role | Vds (V) | Vdsat (V) | Current | Margin |
|---|---|---|---|---|---|
| comparator u, rail converter tail (xyp_t) | mirror | 0.127 | 0.141 | 8.3 uA | -14.5 mV |
| bias, cascode of the PMOS reference's copy (xnpcas) | cascode | 0.141 | 0.133 | 10.0 uA | 8.0 mV |
| both comparators, trim cell tails (xu0_t to xu5_t) | mirror | 0.174 | 0.144 | 0.45 to 14.5 uA | 29.4 mV |
| both comparators, stage-1 tail (xs1_tail) | mirror | 0.184 | 0.144 | 29.1 uA | 39.6 mV |

The rail converter's output yp rests near vss in this state, and the converter's output-side device (xyp_b) is in triode with 13 mV across it, so the shared tail node follows yp down to 0.127 V. The sense comparator's converter, resting the other way, keeps 68 mV. The bias cascode's drain is pbias, which sits one PMOS diode (0.54 V at ss_cold) below the 1.08 V supply, and its source is held at the nbias level of 0.40 V, which leaves it 0.14 V. The stage-1 pair and the trim pairs need 0.47 V of Vgs at ss_cold from an input common mode near 0.66 V, which leaves their tails 0.17 to 0.18 V.
