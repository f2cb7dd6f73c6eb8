# wold-phase

wold-phase is a hard macro for IHP SG13G2 that measures the magnitude and phase of a bioimpedance from 50 kHz to 1 MHz. It runs on sg13_lv devices from one supply of 1.08 to 1.32 V over 0 to 85 C, in the front end of a wearable body-composition chip. The system drives a 100 uA-peak excitation current through the unknown and through an on-chip 400 ohm rppd sense resistor in series. Two identical channels, each an instrumentation stage of gain 4 and a clockless comparator, turn the two voltages into square waves whose delays match, so the delay of the analog path cancels in the phase. An XOR pair pulses at both edges, and a Gm-C integrator integrates those pulses over 16 whole periods (Vxor), then the sense comparator's output over another 16 (Vref). The phase is 90 Vxor/Vref. The unknown channel's comparator also drives a switch modulator that rectifies the amplified signal into an rhigh/cap_cmim low-pass, and the magnitude is M = pi Vdc/(2 A I) with A = 4 and I = 100 uA.

This first version is the whole circuit on transistors, as hand-written SPICE. Nothing is drawn yet, so every figure below comes from the schematic with estimated wire loads.

```
 zin_p/n ──┬─[test_mux]─[ia: unknown]──┬──[comparator u]──── u, ub ───┐
           │                           └─[rectifier u]─ mag_p/n       ├─[xor_pair]─ x ──┐
 sense_p ──┤ 400 ohm rppd                                             │                 │
 sense_n ──┴─[test_mux]─[ia: sense]────┬──[comparator s]──┬─ s, sb ───┘                 │
                                       └─[rectifier s]    └─ s_clean ─[sequencer]─ gate ┤
                                          magref_p/n                                    ▼
 ibias ─[bias]─ currents, vcm, cm_ia                    rst, sel, range ─[integrator]─ vint, done
```

## Results

RESULTS_TABLE

## Set-up

The project needs the sign-off command `signoff`, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (this machine has them). Two commands do all the work on a fresh clone:

| Command | What it does |
|---|---|
| `make sim` | The main job: the function bench at tt, the whole circuit on the reference load through the electrodes at 1 MHz. It prints the measured phase and magnitude beside the load's own. |
| `make test` | Runs `signoff run` on each configuration in `signoff/`, then the project's own tests. `.ci/run` installs what it needs and calls it. |

Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the run ends in `SIGNOFF OPEN`, which CI accepts and prints beside the pending list.

## Operation

You reset the integrator by holding rst high, choose the window with sel and the range code with range[4:0] (code = round(f / 50 kHz)). A window opens at the first clean rising edge of the sense comparator after rst falls and closes 16 such edges later, when done rises. Run one window with sel high for Vref and one with sel low for Vxor, each from its own rst, and read vint after done and just after rst falls. Vref is about 0.4 V above the 0.2 V reset level at every range code.

Before use, trim each channel. Hold test high, which ties each channel's inputs to vcm and turns off the half-step cells, and run a six-step search on cmp_u and cmp_s at 27 C and 1.2 V: set each bit from the MSB down and keep it only while the comparator reads low. Then hold the codes and release test. The benches run this search on the transistors before they measure.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA into the pin from the system's reference |
| zin_p, zin_n | analog input | Unknown channel, from the sensing electrodes, common mode at vcm |
| sense_p, sense_n | analog | The 400 ohm sense resistor, in series with the excitation |
| vcm | analog output | Mid-supply reference for the excitation's common mode, 20 kohm |
| trim_u[5:0], trim_s[5:0] | input | Offset-binary trim codes |
| test | input | Ties each channel's inputs to vcm and turns off the half-step cells |
| range[4:0] | input | Integrator current, code x 25 nA |
| rst | input | Integration reset, high |
| sel | input | 0 integrates the XOR pulses, 1 the sense comparator's output |
| vint | analog output | Integrator, held from done until the next rst |
| done | output | High when the 16-period window has closed |
| mag_p, mag_n, magref_p, magref_n | analog output | Rectified magnitudes, unknown and sense |
| cmp_u, cmp_s | output | Comparator signs, for the trim search |

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One block a file, each a SPICE subcircuit, and the top `wold_phase` |
| `benches/` | ngspice decks, the shared harness and trim search, and `long.toml` for runs outside CI |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `scripts/` | The headroom measurement that the headroom bench runs |
| `tests/` | Tests of the project's own measurement code, and the planted fault |
| `doc/` | The design review table, the long runs, and a note for each design failure met |

## Run time

RUN_TIME_TABLE
