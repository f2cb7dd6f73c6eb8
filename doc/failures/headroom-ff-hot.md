# Headroom misses at ff_hot

The headroom bench at ff_hot (schematic, 1.32 V, 85 C, codes 31 and 31) reads -28.0 mV against the specification's 50 mV. The judged devices below 50 mV are all in the integrator, in the table. No circuit was changed with this bench, so the misses stand until the integrator is resized.

| Device | Role | Vds (V) | Vdsat (V) | Current | Margin |
|---|---|---|---|---|---|
| range cell of bit 4 (xcell4), on at code 20 | mirror | 0.097 | 0.125 | 0.44 uA | -28.0 mV |
| range cell of bit 2 (xcell2), on at code 20 | mirror | 0.097 | 0.125 | 0.11 uA | -27.9 mV |
| follower's mirror copy (xmirrorcopy) | mirror | 0.134 | 0.144 | 1.1 uA | -9.4 mV |

A range cell's two stacked segments get the reference diode's Vgs plus the cascode diode's Vgs less the steering cascode's Vsg, which is 0.21 V at tt and 0.12 V at ff_hot (0.21 + 0.29 − 0.38 V), and the top segment keeps 0.097 V of it. The follower's mirror copy drives the gate of its output device, whose Vgs at 4 uA falls to 0.134 V at ff_hot, so the copy's drain sits below its saturation voltage. The follower's mirror diode reads 25.7 mV and the dummy branch's sink diode 48.4 mV, but a diode-connected device stays saturated, so the bench checks diodes for current only.
