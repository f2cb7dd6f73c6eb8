# Headroom misses at ff_hot

The headroom bench at ff_hot (schematic, 1.32 V, 85 C, codes 31 and 31) read -28.0 mV against the specification's 50 mV. The judged devices below 50 mV were all in the integrator, in the table.

| Device | Role | Vds (V) | Vdsat (V) | Current | Margin |
|---|---|---|---|---|---|
| range cell of bit 4 (xcell4), on at code 20 | mirror | 0.097 | 0.125 | 0.44 uA | -28.0 mV |
| range cell of bit 2 (xcell2), on at code 20 | mirror | 0.097 | 0.125 | 0.11 uA | -27.9 mV |
| follower's mirror copy (xmirrorcopy) | mirror | 0.134 | 0.144 | 1.1 uA | -9.4 mV |

## Causes

A range cell's two stacked segments get the reference diode's Vsg plus the cascode diode's Vsg less the steering cascode's Vsg, which is 0.21 V at tt and 0.12 V at ff_hot (0.21 + 0.29 − 0.38 V), and the top segment keeps 0.097 V of it.

The follower's mirror copy drives the gate of its output device, so its drain sits at the drive's Vgs. The drive was one 16/2 finger at the density of the 4/2 mirror, but the narrow-width shift gave the 4 um mirror a threshold 35 mV above the drive's. At ff_hot the drive's Vgs was 0.134 V while the mirror diode's was 0.169 V, and the copy's drain sat below its saturation voltage. The same 35 mV put a systematic offset of about -1.5 mV on the follower.

## Fixes

| Device | Before | After | Reason |
|---|---|---|---|
| cascode diode (xcasdiode) | 2/1 | 1.1/1 | a larger Vsg lowers the cascode line |
| steering cascodes (xcascap, xcasdummy) | 1/1 | 2/0.35 | a PMOS threshold falls at short L, so their Vsg is smaller |
| follower mirror and copy | 4/2 | 2/2 | the drive's finger width, at twice the density |
| follower drive | 16/2, one finger | 8/2, four 2/2 fingers | first sits at the mirror diode's Vgs, 0.21 V at ff_hot |

The cells now get 0.21 V at ff_hot, 0.28 V at tt and 0.32 V at ss_cold. The cascode line falls with the narrower diode, and the top of the sink stack that feeds it (xsink0) keeps 56 mV at ss_cold. That limits how far the diode can narrow, so the rest comes from the cascodes.

Wider cascodes were tried first. At 6/1 they gave the cells the same headroom, but the capacitor side's drain junction leaks into the held integral, about 5 pA a micron of width at ff_hot, and the integrator_hold bench read 55 pA against 30 pA (run folder build/s/hold1). At 2/0.35 it reads 20.7 pA. A short 4/0.5 drive also lifted the copy's drain, but its low output resistance cut the follower's gain, and the follower error grew from 0.0009 to 0.017 deg. A single 6/2 drive at 2.7 times the mirror's density still gave 0.012 deg. With the matched fingers the follower's offset is near zero and its error is 0.005 deg.

## Figures after the fix

Schematic, signoff sim at each corner.

| Row | tt | ss_cold | ff_hot | Before | Run folder |
|---|---|---|---|---|---|
| integrator_hold (pA), at most 30 | 1.92 | 0.58 | 20.7 | 1.75, 0.60, 11.6 | build/s/hold4 |
| follower_error (deg), at most 0.05 | 0.0050 | 0.0057 | 0.0049 | 0.0009, 0.0009, 0.0004 | build/s/fol4 |
| follower_phase_margin (deg), at least 45 | 67.2 | 71.0 | 62.2 | 71.8, 75.4, 67.6 | build/s/loop4 |

## Crossings

At ff_hot_low (ff, bcs passives, 1.08 V, 85 C) the headroom bench reads 28.1 mV from the follower drive (run folder build/crossings/headroom). Its drain is vint at the reset level, vdd/6, which is 0.183 V at 1.08 V, and its Vdsat is 0.155 V at 85 C. The former 16/2 drive, at half the density, kept about 41 mV there in a block run, so that crossing missed before the resize as well.

The drive would need a Vdsat below 0.133 V. At 85 C the kit's NMOS approaches a floor of about 0.13 V in weak inversion, while its Vgs keeps falling with the density. The table gives a diode-connected 2/2 finger at ff and 85 C, from a deck of the kit's model alone.

| Density (uA a square) | Vgs (V) | Vdsat (V) | Vgs - Vdsat (mV) |
|---|---|---|---|
| 1.07, the present drive | 0.213 | 0.155 | 58 |
| 0.5 | 0.169 | 0.142 | 27 |
| 0.25 | 0.136 | 0.135 | 1 |
| 0.125 | 0.106 | 0.131 | -25 |

The drive's Vgs is the mirror copy's drain, so only the eighth density gives the drive its 50 mV, and there the copy sits in triode. Shorter and narrower fingers raise the Vgs, but not enough: at the eighth density a 0.3/0.5 finger has a Vgs of 0.133 V against a Vdsat of 0.133 V. A copy of the circuit with the drive and the mirror both at half density (16/2 in eight fingers, mirror and copy 4/2 in two) kept 40.7 mV on the drive at ff_hot_low, but 29.1 mV on the copy there and 28.0 mV at ff_hot (run folder build/scratch/hr_fol_half), so it was not kept.

No sizing inside the follower meets both, and the crossing is listed as a miss. It needs vint at least 0.205 V at 1.08 V, the drive's Vdsat plus 50 mV, which a reset level near vdd/5 gives, or an output stage whose pull-down device does not hold vint across it. A higher reset level also raises the top of the used range, which the PMOS input pair limits to about 0.43 V at 1.08 V.
