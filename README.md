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

Every figure comes from the schematic with estimated wire loads, through the CI run of `signoff run` or through `signoff sim signoff/wold_phase.toml BENCH --corner CORNER` (the runs named in the last column). The corners are tt (1.2 V, 27 C), ss_cold (ss with wcs passives, 1.08 V, 0 C) and ff_hot (ff with bcs passives, 1.32 V, 85 C).

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| function_phase, reference load through electrodes, 1 MHz | at most 1.5 deg | 1.33 at tt (reads 2.34 deg for the load's 1.01 deg) | schematic | CI run |
| function_magnitude | at most 5% | 1.11% at tt (197.8 ohm for 200.0 ohm) | schematic | CI run |
| function rows at the other corners, not gated | | 1.25 deg and 0.27% at ff_hot; ss_cold stops at 30.03 us | schematic | function at ff_hot and ss_cold |
| offset_trimmed, channel input after trim | at most 0.4 mV | 0.251 mV worst of the corners' 8 samples | schematic | CI run |
| offset_untrimmed_sigma | at most 2.2 mV | 1.16 mV | schematic | CI run, 30 samples at tt |
| offset_drift, reported | none | -0.16 to 0.30 mV | schematic | CI run |
| trim_step, mean and major carry | 0.28 to 0.35 mV | 0.314 to 0.320 mV | schematic | CI run |
| ia_gain at 1 MHz, both channels | 3.88 to 4.12 | 4.003 to 4.010 | schematic | CI run |
| ia_dm_phase_margin | at least 45 deg | 91.9 to 97.0 | schematic | CI run |
| ia_cm_phase_margin | at least 45 deg | 61.3 to 63.1 | schematic | CI run |
| comparator_delay, 20 against 40 mV | at most 1.1 ns | 0.18 tt, 0.23 ss_cold, 0.41 ff_hot | schematic | CI run |
| integrator_hold, code 1 at 0.6 V | at most 30 pA | 0.045 tt to 9.6 ff_hot | schematic | CI run |
| headroom, least Vds - Vdsat | at least 50 mV | not measured, the operating point falls back to a transient op | schematic | CI run |
| clean_hysteresis, reported | none | 1.88 tt, 1.61 ss_cold, 2.62 ff_hot mV at the channel input | schematic | signoff sim hysteresis at each corner |
| input_noise, reported | none | 0.14 to 0.18 mV rms, 10 kHz to 100 MHz | schematic, .noise estimate | CI run |
| phase_jitter, one measurement at 40 mV, reported | none | 0.049 to 0.064 deg rms | schematic, .noise estimate | CI run |
| phase_equal, 40/40 mV at 1 MHz | at most 1.0 deg | not run | | outside CI, see below |
| phase_small, 40/20 mV at 1 MHz | at most 2.5 deg | not run | | outside CI, see below |
| power at tt | at most 2.5 mW | not run; the blocks' own runs add to about 1.4 mW | schematic | block benches |
| model, agreement, trim_search, logic rows | | not built | | |

The whole-circuit transient now runs through. Three causes had stopped it at clean edges: the clean path's Schmitt trigger, whose snap nothing bounded, the kit flops' latches, whose 1 fC swings sat below ngspice's charge tolerance, and the integrator's steering pair, which broke before it made. s_clean now comes from a hysteretic pair with a tail current and load capacitance, the decks set chgtol to 1e-15, and cross-coupled nors drive the steering pair. The trim search of the whole-circuit decks is a transient that applies each code and reads both signs, and it finds codes 31 and 31 at tt, ss_cold and ff_hot without mismatch. The document Long runs and the note on the transient stops give what is still open: the function deck stops at ss_cold, reltol 1e-3 stops at tt, and the deck costs about 50 CPU seconds per simulated microsecond.

Four of the offset bench's 49 runs in CI reach one of their operating points only through ngspice's transient fallback, because the clean pair is bistable while the comparator sits at balance. Their figures lie within the spread of the other samples. The headroom bench takes one operating point of the whole circuit, which now falls back in the same way, and its script refuses such a table, so the row stays open with the measurement at balance that replaces it. The phase decks simulate 62 us of the whole circuit, about an hour of CPU a run, and their 15 runs at corners and samples do not fit CI. You run them with `make phase`. Every row that is not met stands in `signoff/pending` with its reason.

## Set-up

The project needs the sign-off command `signoff`, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (this machine has them). Two commands do all the work on a fresh clone:

| Command | What it does |
|---|---|
| `make sim` | The main job: the function bench at tt, the whole circuit on the reference load through the electrodes at 1 MHz. It prints the measured phase and magnitude beside the load's own. |
| `make test` | Runs `signoff run` on each configuration in `signoff/`, then the project's own tests. `.ci/run` installs what it needs and calls it. |

Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the run ends in `SIGNOFF OPEN`, which CI accepts and prints beside the pending list.

## Operation

You reset the integrator by holding rst high, choose the window with sel and the range code with range[4:0] (code = round(f / 50 kHz)). A window opens at the first clean rising edge of the sense comparator after rst falls and closes 16 such edges later, when done rises. Run one window with sel high for Vref and one with sel low for Vxor, each from its own rst, and read vint after done and just after rst falls. Vref is about 0.4 V above the 0.2 V reset level at every range code.

Before use, trim each channel. Turn the excitation off, hold rst and test high, which ties each channel's inputs to vcm and turns off the half-step cells, and run a six-step search on cmp_u and cmp_s at 27 C and 1.2 V. Set each bit from the MSB down, wait 0.5 us and keep the bit only while the comparator reads low. Then hold the codes and release test. The whole-circuit benches run this search as a transient on the transistors and print the codes before they measure.

The window counter is clocked by s_clean, a copy of the sense comparator taken from its second stage through a pair with hysteresis of 1.6 to 2.6 mV at the channel input. Noise near the slow crossings at 50 kHz therefore gives one clean edge a period.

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

The CPU minutes below were measured on this machine with one ngspice thread a run. Sign-off runs one bench at a time and spreads a bench's corners and samples over the cores. The budget is the CPU time a run that the plan allows.

| Bench | Runs in CI | CPU a run | Budget | Measured on |
|---|---|---|---|---|
| offset | 3 corners x 8 samples, 30 at tt | about 2.6 min on average | 1 min, missed | the CI run's CPU less the other benches' |
| gain | 3 | 5 s | 0.5 min | signoff sim at each corner |
| loop | 3 | 15 to 30 s | 0.5 min | signoff sim at each corner |
| comparator_delay | 3 | about 1 min | | signoff sim at each corner |
| integrator_hold | 3 | 2 s | | signoff sim at each corner |
| headroom | 3 | under 1 min | | signoff sim at tt |
| noise | 3 | under 1 min | | signoff sim at tt |
| hysteresis | 3 | about 25 s | | signoff sim at each corner |
| function | 1 (tt) | 36 to 40 min, of which 2 min is the trim search | 8 min, missed | two CI runs |
| planted fault (gain) | 3 | 5 s | | the CI run |
| phase_equal, phase_small | outside CI | about 55 min (62 us at the function deck's rate) | 8 and 12 min | estimate |
| window_50k | outside CI | 32 min | | make window-50k at tt |

Two CI runs of this version, each on a fresh clone with an empty HOME, took 56 and 62 minutes on 8 cores and 175 and 218 CPU minutes. The second overlapped with other simulations on the same machine during its first minutes. The time goes to the offset bench's 49 runs and to the function bench, a single run of the whole circuit that nothing else can share, which alone takes the last 36 to 40 minutes. The function deck runs at reltol 1e-4 with about 1150 accepted and 500 rejected time points a simulated microsecond, 3.5 Newton iterations a point, and most of its time in device evaluation. Its speed-up and the offset bench's rewrite as a transient are the next work on run time.
