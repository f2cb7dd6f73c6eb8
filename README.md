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

Every figure comes from the schematic with estimated wire loads, through `signoff sim signoff/wold_phase.toml BENCH --corner CORNER` (the runs named in the last column) or through the CI run of `signoff run`. The corners are tt (1.2 V, 27 C), ss_cold (ss with wcs passives, 1.08 V, 0 C) and ff_hot (ff with bcs passives, 1.32 V, 85 C).

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| function_phase, reference load through electrodes, 1 MHz | at most 1.5 deg | not measured: the transient stops at 20.7 us | schematic | function at tt |
| function_magnitude | at most 5% | not measured: the same stop | schematic | function at tt |
| offset_trimmed, channel input after trim | at most 0.4 mV | 0.176 mV worst of 8 samples at tt | schematic | offset at tt, 8 samples |
| offset_untrimmed_sigma | at most 2.2 mV | 1.16 mV | schematic | offset at tt, 30 samples |
| trim_step, mean and major carry | 0.28 to 0.35 mV | 0.317 and 0.320 mV at tt | schematic | offset at tt |
| ia_gain at 1 MHz, both channels | 3.88 to 4.12 | 4.010 tt, 4.003 ss_cold, 4.003 ff_hot | schematic | gain at each corner |
| ia_dm_phase_margin | at least 45 deg | 93.3 tt, 91.9 ss_cold, 97.0 ff_hot | schematic | loop at each corner |
| ia_cm_phase_margin | at least 45 deg | 61.4 tt, 63.1 ss_cold, 61.3 ff_hot | schematic | loop at each corner |
| comparator_delay, 20 against 40 mV | at most 1.1 ns | 0.18 tt, 0.21 ss_cold, 0.41 ff_hot | schematic | comparator_delay at each corner |
| integrator_hold, code 1 at 0.6 V | at most 30 pA | 0.045 tt, 0.054 ss_cold, 9.6 ff_hot | schematic | integrator_hold at each corner |
| headroom, least Vds - Vdsat | at least 50 mV | -258 tt, -217 ss_cold, -294 ff_hot, unmet | schematic | headroom at each corner |
| input_noise, reported | none | 0.15 tt, 0.14 ss_cold, 0.18 ff_hot mV rms, 10 kHz to 100 MHz | schematic, .noise estimate | noise at each corner |
| phase_jitter, one measurement at 40 mV, reported | none | 0.054 tt, 0.049 ss_cold, 0.064 ff_hot deg rms | schematic, .noise estimate | noise at each corner |
| phase_equal, 40/40 mV at 1 MHz | at most 1.0 deg | not run | | outside CI, see below |
| phase_small, 40/20 mV at 1 MHz | at most 2.5 deg | not run | | outside CI, see below |
| power at tt | at most 2.5 mW | not run; the blocks' own runs add to about 1.4 mW | schematic | block benches |
| model, agreement, trim_search, logic rows | | not built | | |

The function deck does not finish yet. Its transient stops with a too small time step at 20.7 us, at an edge of s_clean after the sequencer is released, and the same happens to the phase decks and the 50 kHz window run at other clean edges. Capacitance on the Schmitt trigger's inner nodes moved the first stop from 6.7 us, and the cause of the later ones is not found yet. The headroom row misses because its criterion cannot yet tell the on devices of the limiting comparator stages, which leave saturation by design, from a current source that has collapsed. The instrumentation stage's own least margin is 61 to 80 mV over the corners. The phase decks simulate 62 us of the whole circuit, about half an hour of CPU a run, and their 15 runs at corners and samples do not fit CI. You run them with `make phase`, and the document Long runs keeps their results. Every row that is not met stands in `signoff/pending` with its reason.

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
| `doc/` | The design review table, the long runs, and a note for each design failure met (`doc/failures/`) |

## Run time

The CPU minutes below were measured on this machine with one ngspice thread a run. Sign-off runs one bench at a time and spreads a bench's corners and samples over the cores.

| Bench | Runs in CI | CPU a run | Measured on |
|---|---|---|---|
| offset | 3 corners x 8 samples, 30 at tt | 3 to 4.5 min | the 30-sample run at tt and the CI run |
| gain | 3 | 5 s | signoff sim at each corner |
| loop | 3 | 15 to 30 s | signoff sim at each corner |
| comparator_delay | 3 | about 1 min | signoff sim at each corner |
| integrator_hold | 3 | 2 s | signoff sim at each corner |
| headroom | 3 | under 1 min | signoff sim at tt |
| noise | 3 | under 1 min | signoff sim at tt |
| function | 1 (tt) | about 17 min until it stops at 20.7 us | the CI run |
| planted fault (gain) | 3 | 5 s | a patched copy at tt |
| phase_equal, phase_small | outside CI | about 33 min (62 us at the 32 s/us of an 8 us run) | estimate from a shortened deck |

The CI run of this version took 38 minutes on 8 cores and 177 CPU minutes, measured on a fresh clone with an empty HOME. The time goes to the offset bench's 54 runs, each of which sweeps both channels' thresholds in eight phases, and to the function bench, a single run of the whole circuit that nothing else can share. The phase decks would add fifteen runs of about half an hour each, which is why they run outside CI for now.
