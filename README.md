# wold-phase

wold-phase is a hard macro for IHP SG13G2 that measures the magnitude and phase of a bioimpedance from 50 kHz to 1 MHz. It runs on sg13_lv devices from one supply of 1.08 to 1.32 V over 0 to 85 C, in the front end of a wearable body-composition chip. The system drives a 100 uA-peak excitation current through the unknown and through an on-chip 400 ohm rppd sense resistor in series. Two identical channels, each an instrumentation stage of gain 4 and a clockless comparator, turn the two voltages into square waves whose delays match, so the delay of the analog path cancels in the phase. An XOR pair pulses at both edges, and a Gm-C integrator integrates those pulses over 16 whole periods (Vxor), then the sense comparator's output over another 16 (Vref). The phase is 90 Vxor/Vref. The unknown channel's comparator also drives a switch modulator that rectifies the amplified signal into an rhigh/cap_cmim low-pass, and the magnitude is M = pi Vdc/(2 A I) with A = 4 and I = 100 uA.

This version is the whole circuit on transistors, as hand-written SPICE, with the sequencer's window flop, counter and done as SystemVerilog RTL that the whole-circuit decks co-simulate. Each stage reaches its comparator through a matched AC coupling network, so the stage's own offset never reaches the comparator and the production trim code holds behind any source. A unity-gain follower drives vint. Only the comparator pair is drawn, by a short hand-written Magic script, and every bench that holds the pair simulates its extraction with all its coupling capacitors. The other blocks are simulated from their schematics.

```
 zin_p/n ──┬─[test_mux]─[ia: unknown]──┬─[coupling]─[comparator u]──── u, ub ───┐
           │                           └─[rectifier u]─ mag_p/n                  ├─[xor_pair]─ x ──┐
 sense_p ──┤ 400 ohm rppd                                                        │                 │
 sense_n ──┴─[test_mux]─[ia: sense]────┬─[coupling]─[comparator s]──┬─ s, sb ───┘                 │
                                       └─[rectifier s]              └─ s_clean ─[sequencer]─ gate ┤
                                          magref_p/n                                              ▼
 ibias ─[bias]─ currents, vcm, cm_ia                 rst, sel, range ─[integrator]─[follower]─ vint, done
```

## Results

Every figure in this table comes from the CI run of this version on a fresh clone (`signoff run signoff/wold_phase.toml`, ended SIGNOFF OPEN). A bench that holds the comparator pair simulates its extraction (extracted pair in the Source column), and every other block runs on its schematic. The corners are tt (1.2 V, 27 C), ss_cold (ss with wcs passives, 1.08 V, 0 C) and ff_hot (ff with bcs passives, 1.32 V, 85 C). Offset rows hold 8 mismatch samples at each corner and 30 at tt for the sigma, and phase_equal 4 at each corner.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| phase_equal, 40/40 mV at 1 MHz, 1.0 deg lag | at most 1.0 deg | 0.005 to 0.133 tt, 0.019 to 0.131 ss_cold, 0.018 to 0.224 ff_hot | extracted pair | CI, phase_equal with samples |
| phase_equal_stretch | at most 0.5 deg | met, the same figures | extracted pair | CI, phase_equal with samples |
| phase_small, 40/20 mV at 1 MHz, 1.0 and 19.4 deg lag | at most 2.5 deg | 0.105 and 0.120 tt, 0.051 and 0.502 ss_cold, 0.293 and 0.335 ff_hot | extracted pair | CI, phase_small |
| power at tt, in operation at 1 MHz | at most 2.5 mW | 1.536 mW (1.234 ss_cold, 1.884 ff_hot, reported) | extracted pair | CI, phase_small |
| function_phase, reference load through electrodes, 1 MHz | at most 1.5 deg | 0.227 at tt (reads 1.240 deg for the load's 1.013 deg), codes 31 and 31 | extracted pair | CI, function at tt |
| function_magnitude | at most 5% | 1.40% at tt (reads 197.2 ohm for 200.0 ohm) | extracted pair | CI, function at tt |
| rectifier_settling, the rectifier's mean in the function deck's window against its settled mean | at most 0.5% | 0.0016 tt, 0.029 ss_cold, 0.00002 ff_hot % | schematic | CI, rectifier_settling |
| back_end_narrow, back end alone at a 1.0 deg lag | at most 0.05 deg | 0.0014 tt, 0.012 ss_cold, 0.030 ff_hot | schematic | CI, back_end |
| back end at 0.5, 3.0 and 19.4 deg, reported | none | +0.018, -0.023, -0.029 tt, +0.020, -0.003, -0.003 ss_cold, -0.031, -0.030, -0.032 ff_hot deg | schematic | CI, back_end |
| offset_trimmed, channel input after trim | at most 0.4 mV | at most 0.240 tt, 0.283 ss_cold, 0.213 ff_hot mV | extracted pair | CI, offset with samples |
| offset_untrimmed_sigma | at most 2.2 mV | 1.267 mV at tt over 30 samples | extracted pair | CI, offset at tt |
| trim_step, mean and major carry, without mismatch | 0.28 to 0.35 mV | 0.309 to 0.314 tt, 0.328 to 0.335 ss_cold, 0.294 to 0.299 ff_hot | extracted pair | CI, offset at each corner |
| electrode_shift, held code, 100 ohm against 100.5 kohm | at most 0.05 mV | at most 0.0033 tt, 0.0037 ss_cold, 0.0043 ff_hot mV | extracted pair | CI, offset with samples |
| offset_drift, reported | none | -0.0004 to 0.0007 tt, -0.053 to 0.061 ss_cold, -0.145 to 0.152 ff_hot mV | extracted pair | CI, offset with samples |
| offset_after_electrodes, 2 ms after test falls, reported | none | -0.122 to 0.075 mV over 3 of 4 samples at tt; sample 1 stopped at 11.04 us (the note Offset bench stopped on the extracted pair) | extracted pair | CI, offset_electrodes at tt |
| ia_gain at 1 MHz, both channels | 3.88 to 4.12 | 3.971 tt, 3.977 ss_cold, 3.955 ff_hot | schematic | CI, gain |
| ia_dm_phase_margin | at least 45 deg | 56.9 tt, 61.3 ss_cold, 51.7 ff_hot | schematic | CI, loop |
| ia_cm_phase_margin | at least 45 deg | 61.6 tt, 60.7 ss_cold, 65.8 ff_hot | schematic | CI, loop |
| follower_phase_margin, both ends of the range, with and without the reader | at least 45 deg | 67.2 tt, 71.0 ss_cold, 62.2 ff_hot (least of each) | schematic | CI, loop |
| follower_error, on a 19.4 deg reading | at most 0.05 deg | 0.0050 tt, 0.0058 ss_cold, 0.0048 ff_hot | schematic | CI, follower |
| input_phase, pins against the load's own phase, 1 MHz | at most 0.10 deg | 0.082 tt, 0.085 ss_cold, 0.080 ff_hot | schematic | CI, input_phase |
| input_phase_stage, the same at the stage outputs, reported | none | 0.084 tt, 0.087 ss_cold, 0.084 ff_hot deg | schematic | CI, input_phase |
| comparator_delay, 20 against 40 mV, both on the drawn pair | at most 1.1 ns | 0.309 tt, 0.278 ss_cold, 0.667 ff_hot | extracted pair | CI, comparator_delay |
| channel_delay, unknown against sense channel at equal 80 mV inputs (the pair's own configuration) | at most 278 ps | 0 tt, 0 ss_cold, 1 ff_hot ps | extracted pair | CI, signoff run signoff/comparator_pair.toml |
| integrator_hold, code 1, inner node at 0.5 V | at most 30 pA | 2.14 tt, 0.74 ss_cold, 15.1 ff_hot | schematic | CI, integrator_hold |
| headroom, least Vds - Vdsat of the judged devices at balance | at least 50 mV | 67.5 tt, 53.1 ss_cold, 57.3 ff_hot | extracted pair | CI, headroom |
| logic_reset, outputs unknown after reset | at most 0 | 0, and 0 reset_window_failures | RTL in Icarus | CI, logic_bench |
| clean_hysteresis, reported | none | 2.03 tt, 2.05 ss_cold, 2.35 ff_hot mV at the channel input | schematic with the drawn wire loads | CI, hysteresis |
| input_noise, 10 kHz to 100 MHz, reported | none | 0.288 tt, 0.260 ss_cold, 0.330 ff_hot mV rms | extracted pair, .noise estimate | CI, noise |
| phase_jitter, one measurement at 40 mV, reported | none | 0.103 tt, 0.093 ss_cold, 0.118 ff_hot deg rms | extracted pair, .noise estimate | CI, noise |
| model, agreement, trim_search rows, logic_bench and the flow's rows | | not built | | |

Sign-off judges the three corners above. Each block's shortest bench also runs once at four crossings that the specification's ranges allow (`make crossings`, the document Long runs, section Corner crossings), and four figures miss there, each with codes 31 and 31.

| Row | Limit | Crossing | Figure | Limiting part | Source | Run |
|---|---|---|---|---|---|---|
| headroom | at least 50 mV | ff_hot_low (ff, bcs, 85 C, 1.08 V) | 28.1 mV, crossing miss | the follower's output device, whose drain is vint at the reset level of 0.183 V | extracted pair, no mismatch | make crossings, headroom |
| headroom | at least 50 mV | ss_fast_passives (ss, bcs, 0 C, 1.08 V) | 47.8 mV, crossing miss | the instrumentation stages' tails, then the comparators' stage-1 tails | extracted pair, no mismatch | make crossings, headroom |
| trim_step | 0.28 to 0.35 mV | ss_fast_passives | 0.2723 mV at the major carry, crossing miss | rppd at bcs and 0 C | extracted pair, no mismatch | make crossings, offset |
| trim_step | 0.28 to 0.35 mV | ff_slow_passives (ff, wcs, 85 C, 1.32 V) | 0.3532 mV mean, crossing miss | rppd at wcs and 85 C | extracted pair, no mismatch | make crossings, offset |

No sizing inside the follower mends the first miss. At 85 C the output device's Vdsat stays above about 0.13 V at any density, and at the density that would give it 50 mV its Vgs, which holds the mirror copy's drain, lies below the copy's own Vdsat (the note Headroom misses at ff_hot). The second comes from cm_ia, which sits about 10 mV lower with fast passives (the note Headroom misses at ss_cold). Over all seven corners the trim step spans 0.2723 to 0.3532 mV, a ratio of 1.30 against the window's 1.25, so no new aim fits every corner (the note Trim step outside its window at the passive crossings).

Each stage reaches its comparator through a matched coupling network of 12 pF cap_cmim and 4.7 Mohm rhigh (corner near 2.8 kHz), so the trim search cancels each comparator's offset alone and the code holds behind the electrodes, where the DC-coupled design moved by up to 1.55 mV. Stage 1 of the comparator is half its former area, and its 22 fF of input capacitance passes the network's ratio of 0.993 or more at every corner. The instrumentation stages have 0.5 um rppd units, 38 fF lead capacitors and a 64/0.5 um input pair, so each input shows about 0.25 pF and the input_phase row is met. The integrator has a 20 pF capacitor, a follower with a PMOS pair that drives vint, and a 4 kohm reset source, and the decks read vint through a switched 1 pF sampling capacitor. Its tail is steered by two cascodes whose gates switch between the cascode line and vdd, so no node floats between pulses and the charge of each pulse follows its width down to a 0.5 deg lag (the note Back end added charge to narrow pulses). The comparator's rail converters, its tails, the bias block's cascode and the integrator's range cells were resized so that the headroom row is met at the three sign-off corners.

Every whole-circuit deck runs the six-step search at 27 C and 1.2 V first and then its measurement at the corner, each as a transient from a supply ramp, with gear integration at reltol 1e-4. The search limits the step to 5 ns and the measurement to 2 ns. ngspice retries a failed Newton step of the kit's OSDI models from the failed iterate, so any event that had to complete within one time step stops a run for good. The clean pair's regeneration is therefore slowed to about 30 ns, and the harness holds code 63 on the trim pins until test has fallen, so that no comparator sits at balance while its coupling network settles (the note Search stopped while a comparator settled at balance). With that every deck in CI runs through at every corner and mismatch sample. The function deck at ss_cold read 6.2% of magnitude error on an earlier version, outside the 5% that the row sets at tt, because the rectifiers' 1 Mohm, 5 pF low-pass had not settled in its window (the note Magnitude low at ss_cold). With 1 pF and the switched cascodes it reads the reference load 1.31% low at tt, 1.22% low at ss_cold and 1.61% low at ff_hot, with phase errors of 0.168, 0.125 and 0.299 deg (signoff sim function with --samples 0 at each corner, schematic, run folder build/s/fn7). The crossings of the block benches are in the document Long runs.

### Phase error at 1.0 deg

The table books the whole circuit's phase error at 1.0 deg against the lines of the plan's phase budget (architecture, section Budgets), at each corner without mismatch. Its whole-circuit figures come from the version before the pair was drawn, on the schematic pair with its estimated wire loads, and were not run again on the extracted pair. On the extracted pair the CI run gives function_phase 0.227 deg at tt and comparator_delay 0.28 to 0.67 ns, which the results table lists. Signed figures are in degrees, positive where the circuit reads a larger lag. phase_equal drives both channels at 40 mV, and the function deck drives the sense channel at 40 mV and the unknown at 20 mV through the electrodes.

| Budget line | Budget, 40/40 and 40/20 | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| XOR, gate and steering | 0.05 | +0.001 | +0.012 | -0.030 | back_end bench at 1.0 deg, run folder build/s/be6 |
| Channels at equal drive: stage and comparator delays, reference duty cycle | 0.35 | -0.008 | -0.044 | +0.063 | phase_equal less the back end |
| Overdrive-dependent delay, 20 against 40 mV | 0 and 0.40 | +0.053 | +0.039 | +0.149 | comparator_delay in CI at 0.36 deg a ns |
| Input networks and electrodes | 0.10 at 40/20 | +0.082 | +0.085 | +0.080 | input_phase in CI |
| Source resistance against the lead capacitance | 0.05 at 40/20 | +0.040 | +0.033 | +0.037 | the function deck's remainder, not measured apart |
| phase_equal, 40/40, whole circuit | 1.0 | -0.007 | -0.032 | +0.033 | signoff sim phase_equal --samples 0, run folder build/s/pe7 |
| function_phase, 40/20 through the electrodes, whole circuit | 1.5 | +0.168 | +0.125 | +0.299 | signoff sim function --samples 0, run folder build/s/fn7 |

The back end's share was +0.22 to +0.25 deg before its cascodes were switched, which the function deck read as 0.395 deg at tt. Mismatch adds the folding of the residual offsets and the back end's own spread, which the CI figures of phase_equal with its samples carry. Noise is silent in the transient, and its estimate from .noise is in the results table.

The tolerance is shown converged on the function deck at tt. On the extracted pair it reads the load as 1.2397 deg and its magnitude 1.4046% low at reltol 1e-4 (CI) and as 1.2422 deg and 1.4046% low at 5e-5, on a copy of the CI run's deck with only reltol changed, 0.0026 deg apart, 10.9 CPU minutes each. On the schematic pair before the drawing, with the switched cascodes, it read the reference load's 1.0131 deg as 1.1813 deg and its magnitude 1.312% low at reltol 1e-4, and as 1.1843 deg and 1.312% low at 5e-5, 0.003 deg apart, within the 0.02 deg and 0.1% that the phase rows need (signoff sim function --samples 0 at tt, run folder build/s/fn7, and a copy with reltol 5e-5, 14.2 and 15.5 CPU minutes). The version before read 1.4080 and 1.4111 deg the same way. reltol 2e-4 read 1.4080 deg on the deck before the code hold but stopped in a mismatch sample's search, so the decks keep 1e-4.

## Set-up

The project needs the sign-off command `signoff`, ngspice 45, Icarus Verilog, Verilator and the IHP SG13G2 kit under `$PDK_ROOT` (this machine has them, and `.ci/run` installs Icarus and Verilator from Debian where they are missing). Two commands do all the work on a fresh clone:

| Command | What it does |
|---|---|
| `make sim` | The main job: the function bench at tt, the whole circuit on the reference load through the electrodes at 1 MHz. It prints the measured phase and magnitude beside the load's own. |
| `make test` | Runs `signoff run` on each configuration in `signoff/`, then the project's own tests. `.ci/run` installs what it needs and calls it. |
| `make rtl` | Builds the sequencer's RTL as the Verilator library that the whole-circuit decks co-simulate, `build/rtl/sequencer.so`. `make sim` and `make test` run it first. |
| `make layout` | Draws the comparator pair in batch Magic and writes `build/layout/comparator_pair.gds`. `make test` runs it first. |
| `make extracted` | Extracts the drawn pair and writes its netlist with the fingers merged, `build/extracted/comparator_pair_merged.spice`. |

Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the run ends in `SIGNOFF OPEN`, which CI accepts and prints beside the pending list.

## Operation

You reset the integrator by holding rst high for at least 1 us, choose the window with sel and the range code with range[4:0] (code = round(f / 50 kHz)). A window opens at the first clean rising edge of the sense comparator after rst falls and closes 16 such edges later, when done rises. Run one window with sel high for Vref and one with sel low for Vxor, each from its own rst. Read vint twice for each window: at its start, with your sampling capacitor connected while rst is still high and the sample taken after rst falls and before the window opens, and at its end, from 0.6 us after done until the next rst. The phase is 90 (Vxor end - Vxor start)/(Vref end - Vref start). At frequencies that are whole multiples of 50 kHz, Vref is about 0.17 to 0.25 V above the reset level of vdd/6, so vint stays inside the follower's input range. The follower bench gives 0.173 to 0.252 V at 50 kHz and code 1, with its steering inputs driven ideally, and the back_end bench gives 0.173 to 0.250 V at 1 MHz and code 20 through the sequencer's gating cells, at tt, ss_cold and ff_hot (schematic, signoff sim at each corner). Between those frequencies Vref scales by code x 50 kHz / f, because the code is rounded. At 75 kHz, where the code becomes 2, it is a third higher, and just below 75 kHz, at code 1, it is nearly a third lower. Above 100 kHz it moves by at most a fifth, and less at higher codes. No bench runs a window off the 50 kHz grid, so allow for this scaling when you size the input range of the converter that reads vint.

After power-up, after test falls and after the electrodes change, wait at least 2 ms before you measure. The electrodes' 10 nF charges through about 50 kohm, and the coupling networks pass part of that slow step.

Before use, trim each channel. Turn the excitation off, hold rst and test high, which ties each channel's inputs to vcm, ties each comparator's inputs together behind the coupling network and turns off the half-step cells, and wait at least 7 us for the networks' common mode to settle. The comparators' offsets follow that common mode, and at the slow process corner a search begun 5 us after test rose kept a code one step lower in two of eight mismatch samples (the note Offset bench run time). The offset bench searches 7 us after its supply ramp. The whole-circuit decks search 5 us after it, which the phase rows hold with. Then run a six-step search on cmp_u and cmp_s at 27 C and 1.2 V. Set each bit from the MSB down, wait 0.5 us and keep the bit only while the comparator reads low. Then hold the codes and release test. Because the coupling network blocks the stage's offset, the search trims each comparator alone and the code holds with the electrodes in place. The whole-circuit benches run this search as a transient on the transistors and print the codes before they measure.

The window counter is clocked by s_clean, a copy of the sense comparator taken from its second stage through a pair with hysteresis of 1.6 to 2.6 mV at the channel input. Noise near the slow crossings at 50 kHz therefore gives one clean edge a period.

## Sequencer logic

The sequencer's window flop, its 16-period counter and done are synthesisable SystemVerilog in `rtl/sequencer.sv`, clocked by s_clean and reset by rst. The counter counts only while the window is open, so a window always spans 16 clean periods wherever rst falls against a clean edge. The select mux, the gating nand, the pulse inverter and the cross-coupled steering nors stay kit cells as transistors in `circuits/sequencer.spice`, because their delays enter the integrated charge.

The whole-circuit decks co-simulate the RTL through XSPICE `d_cosim`. A kit buffer loads s_clean and rst ahead of the bridges into the logic, and each bridge out of it drives a kit buffer, so every analog node sees a real cell's drive and load. The bridges switch at half the corner's supply and drive between vss and vdd. `make rtl` builds the RTL as a Verilator library, `build/rtl/sequencer.so`, with ngspice's `vlnggen` script. Icarus's engine starts only once in a process, and each deck runs two transients (the trim search at 27 C and 1.2 V, then the measurement at the corner), so the decks take Verilator's library, which builds a new model for each transient.

The reset test runs the same RTL in Icarus. `python3 scripts/logic_bench.py` compiles `benches/logic_bench.sv`, releases rst, counts the outputs that are unknown or floating (`unknown_outputs`), and releases rst 500, 5, 2 and 1 ns and 1 ps before a clean edge, on it, the same times after it, and during an open window, checking that every window lasts 16 periods and that done holds until rst (`reset_window_failures`). Sign-off runs it as the command bench `logic_bench`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA into the pin from the system's reference. The pin sits 0.4 to 0.7 V above vss |
| zin_p, zin_n | analog input | Unknown channel, from the sensing electrodes, common mode at vcm |
| sense_p, sense_n | analog | The 400 ohm sense resistor, in series with the excitation |
| vcm | analog output | Mid-supply reference for the excitation's common mode, 20 kohm |
| trim_u[5:0], trim_s[5:0] | input | Offset-binary trim codes |
| test | input | Ties each channel's inputs to vcm, settles the coupling networks and turns off the half-step cells |
| range[4:0] | input | Integrator current, code x 25 nA |
| rst | input | Integration reset, high for at least 1 us |
| sel | input | 0 integrates the XOR pulses, 1 the sense comparator's output |
| vint | analog output | Integrator through its follower, held from done until the next rst |
| done | output | High when the 16-period window has closed |
| mag_p, mag_n, magref_p, magref_n | analog output | Rectified magnitudes, unknown and sense, from the 1 Mohm, 1 pF low-pass |
| cmp_u, cmp_s | output | Comparator signs, for the trim search |

The analog outputs hold their figures with the loads below, which the whole-circuit benches apply.

| Pin | Source | Largest load | Read window |
|---|---|---|---|
| vint | Follower with a PMOS input pair, 1.8 MHz loop crossover | 1 pF of wiring and a 1 pF sampling capacitor charged to any earlier reading | Window start: connect while rst is high, sample after rst falls and before the window opens. Window end: from 0.6 us after done until the next rst |
| mag_p, mag_n, magref_p, magref_n | 1 Mohm rhigh and 1 pF cap_cmim a side. With the largest load the time constant is 2.2 us at tt, 3.1 us at ss_cold and 1.4 us at ff_hot, and the output ripples at 50 kHz by ±40% of its mean at tt, ±31% at ss_cold and ±53% at ff_hot (half its peak-to-peak swing) | 1 pF, static. A lighter load settles sooner and ripples more, up to ±68% at ff_hot without a load. A sampling reader needs its own buffer | The mean over whole periods, from 20 us after the excitation starts. The mean over 16 periods at 1 MHz from there is within 0.03% of its settled value at ss_cold, the slowest corner, and within 0.002% at tt |
| vcm | 20 kohm rppd divider | The excitation's common-mode return, 1 uA | Continuous |

## Area

Only the comparator pair is drawn, so the macro's area is the drawn pair plus an estimate of the other blocks from the schematic. `python3 scripts/area.py` gives each device a footprint (a MOS device by its fingers and gate pitch, a resistor by its body at a 0.6 um strip spacing with its contact heads, a cap_cmim by its plate and enclosure, a kit cell by its LEF size), sums them by block and multiplies the sum by a routing factor of 2 for wiring, guard rings and spacing. The other blocks come to 204,540 um² that way and the drawn pair to 26,635 um², so the macro comes to about 0.23 mm², against the plan's aim of 0.15 mm². The drawn pair is 1.9 times its own footprint estimate of 14,300 um². The capacitors take 56% of the device sum, most of it the coupling networks' 12 pF and the integrator's 20 pF. The sequencer's flops and counter are RTL now, and their cells are counted once the flow places them.

| Block | Device footprint (um²) | Of which resistors (um²) |
|---|---|---|
| ia, each of two | 17,470 | 12,690 (rppd 9,820, rhigh 2,860) |
| coupling, each of two | 19,740 | 3,320 |
| integrator with its follower | 19,200 | 480 |
| rectifier, each of two | 2,210 | 730 |
| comparator pair, drawn 26,635 um² (signoff run signoff/comparator_pair.toml) | 7,150 | 1,670 |
| bias, with its two 1 pF line decouplers | 3,820 | 770 |
| sense resistor, test muxes, XOR pair, the sequencer's kit cells, buffers | 410 | 180 |
| Sum | 109,420 | 36,570 |
| Macro, the other blocks with the routing factor of 2 and the drawn pair | 231,180 (0.23 mm²) | |

Each stage's feedback network has 40 rppd units of 100 kohm at the kit's minimum width of 0.5 um. Their drawn bodies take 3,910 um² a stage (R w²/Rsh) and their footprints 8,690 um². The units were 1 um wide before, with bodies of 15,560 um² a stage.

The width follows from the matching that the gain row needs. By the kit's mismatch model a 0.5 um unit matches another to about 0.2% (one sigma), and the gain's ratio (4 units in Rf, 16 in Rin) to about 0.12%, or 0.35% at 3 sigma. The gain row allows 3%, and the nominal gain is at most 1.2% low (3.956 at ff_hot). Over 16 mismatch samples at tt the gain spreads by 0.07% (one sigma, 3.966 to 3.976), against 0.03% with the 1 um units (run folders final_gain_mc and base_gain_mc). So the kit's minimum width holds the gain row with room, and a narrower unit also cuts the input capacitance that the input_phase row limits.

## Comparator pair layout

`layout/comparator_pair.tcl` draws one comparator by hand as a Magic cell of its own and places it twice in `comparator_pair`, the sense channel as the mirror image of the unknown channel about a line 1 um from each. The script calls the kit's device generators, gives every device group its coordinates and its pattern, and names every net of every device in its own tables, so it reads no netlist and places and routes nothing by search. You build it with `make layout`, which runs Magic in batch and writes `build/layout/comparator_pair.gds`. `make extracted` extracts it through `signoff extract`, merges each device's parallel fingers into one device named as in the schematic (xu_xs2_n for xs2_n of xu) and keeps every capacitor, the coupling between signal nets included. LVS compares the drawing with a copy of the schematic without its wire-load estimates, which `make extracted` writes under `build/lvs/`. Neither the GDS nor the netlists are committed.

![Comparator pair](doc/comparator_pair.png)

The picture comes from `make layout-picture`. Each half is one comparator. From the bottom, it holds three pairs of tail rows, two pairs of stage-1 array rows and the row of small trim bits. Above them, the switch rows and the resistor bank with the clean pair's two capacitors over it stand on the outer side, and the stage, clean-copy and rail-converter rows on the inner side.

| Part | How it is drawn |
|---|---|
| Rows | Each row has its gate tracks below the devices and its drain and source tracks above, on Metal2. A pair of rows holding the same units in the same order shares one channel of drain and source tracks, its upper row drawn upside down. Nets leave their rows on Metal3 columns at fixed places, and cross the cell on Metal4 where no column serves. |
| Stage-1 pair | Eight fingers of 0.6/0.5 um a side, in two-finger units ABBA in both rows of the first pair. |
| Trim units | Bit 5 in eight-finger units CDDC beside the input pair, bit 4 and bit 3 in four- and two-finger units EFFE and GHHG in the second pair, and bits 2 to 0 with the half-step cell in the row above. Every unit is a 0.15/1 um finger, as in the schematic. |
| Tails | Eight-finger units of 2.25/3 um: the stage-1 tail and bit 5 in S5S, the stage-1 tail and bit 4 in S4S, bits 5 and 3 in 535, and the reference diode beside the small bits. |
| Switch rows | Each bit's four steering switches and its inverter stand in a group of their own, n under p, with the bit's four columns over the group. |
| Resistor bank | The loads of stages 1 to 6 and the step reference's four resistors in a bank with their lower heads in line. The clean pair's two 0.38 pF capacitors lie over it. |
| Pins | Labels on the Metal3 columns, and the shared pins (test, nbias, pbias, vdd, vss) on Metal4 straps across both channels under the switch rows, in the order of `circuits/comparator_pair.spice`. |

The script has 718 lines, against the plan's aim of about 300. Its row, column and strap procedures with their checks take about 300 of them, and the comparator's 170 devices, written row by row and pattern by pattern with their nets, most of the rest. Each comparator is drawn common-centroid on its own, and the two channels are mirror images, so every wire of one channel has its twin of equal capacitance in the other and no wire of one channel runs over the other's devices. Two small steps follow Magic. `layout/resistor_layers.py` adds EXTBlock over every poly resistor and nSD over every rhigh, which Magic does not write. `layout/merge_fingers.py` merges the fingers, keeps the schematic's drain of each device so a printed vds has its sign, and fails if any schematic device is missing.

`signoff run signoff/comparator_pair.toml` judges the drawn cell: DRC, LVS and extraction, the channel_delay row at every corner and a planted layout fault, a slip in the fifth array row's pattern that draws the half-step cell's p unit twice, which LVS catches. `signoff/wold_phase.toml` lists the pair as a cell with its layout, so every whole-circuit bench simulates the extracted pair. The comparator_delay bench holds the pair too, its small input on the unknown channel and its large input on the sense channel.

| Figure | Aim or limit | Value | Run |
|---|---|---|---|
| Area, CELL.area_um2 | at most 30,000 um² | 26,635 um², 185.2 by 143.8 um | signoff run signoff/comparator_pair.toml |
| channel_delay, unknown against sense channel at equal 80 mV inputs | at most 278 ps | 0 tt, 0 ss_cold, 1 ff_hot ps | CI, signoff run signoff/comparator_pair.toml, extracted |
| Wiring on each stage-1 output | at most 30 fF | 35.0 (o1p) and 36.7 fF (o1n), missed, both channels alike | make extracted, then scripts/net_capacitance.py on the merged netlist |
| Wiring on each comparator input | at most 10 fF | 4.9 (in_p) and 4.5 fF (in_n) | the same |

The stage-1 outputs carry 5 to 7 fF more than the aim, because each still runs on about 135 um of track over five rows and on a 50 um column to its load resistor (the note Hand-drawn pair's stage-1 outputs carried 56 fF). The extra load costs delay only, and the comparator_delay row holds on the extraction with room. The schematic's wire-load estimates in `circuits/comparator.spice` are now the extracted figures of the drawn pair, for the benches that simulate one comparator's schematic, and `circuits/comparator_pair.spice` has none.

The earlier drawing was a small placer and router that split every device into single fingers over rows 360 um wide. It came to 119,657 um², its stage-1 outputs carried 153 to 197 fF, comparator_delay read 1.40 ns on its extraction and its channels switched 620 ps apart at ss_cold. Its finger merge also moved every coupling capacitor under 1 fF between signal nets to vss (the notes Comparator pair's layout loads stage 1 with about 0.2 pF and Comparator pair's channels switched up to 2.4 ns apart).

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One block a file, each a SPICE subcircuit, and the top `wold_phase` |
| `rtl/` | The sequencer's window flop, counter and done in SystemVerilog |
| `benches/` | ngspice decks, the shared harness, trim search, sequence and window readings, the sequencer's RTL model and its reset testbench, and `long.toml` and `crossings.toml` for runs outside CI |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `scripts/` | The headroom measurement that the headroom bench runs, the generator of its device list, the logic bench's runner, the area estimate and the sum of an extracted net's capacitance |
| `tests/` | Tests of the project's own measurement code and of the co-simulated sequencer, and the planted faults |
| `layout/` | The comparator pair's Magic script, its resistor layers and finger merge, and the picture script |
| `doc/` | The design review table, the long runs, the layout picture, and a note for each design failure met (`doc/failures/`) |

## Run time

The CPU minutes below come from the last CI run of this version on a fresh clone, with one ngspice thread a run and eight runs at a time on this machine's 8 cores. The decks that end with `rusage all` give ngspice's analysis time, and the others the run's wall time, which is its CPU time for a single-threaded run. Sign-off spreads the runs over the cores. The budget is the CPU time a run that the plan allows.

| Bench | Runs in CI | CPU a run | Budget | Measured on |
|---|---|---|---|---|
| phase_equal | 3 corners x 4 samples | 12.0 min on average (10.7 to 13.5), 144 min in all | 16 min, met | CI, rusage |
| phase_small | 3 | 17.0 to 18.1 min, 53 min in all | 23 min, met | CI, rusage |
| function | 1 (tt) | 10.9 min | 16 min, met | CI, rusage |
| offset | 3 corners x 8 samples, 30 at tt, and 3 without mismatch | 2.59 min on average (up to 5.1), 127 min in all | 1.5 min, missed | CI, rusage |
| offset_electrodes | 4 samples at tt | 0.6 min | | CI, rusage |
| headroom | 3 | under 0.9 min | | CI, rusage |
| gain, loop, input_phase, comparator_delay, hysteresis, integrator_hold, follower, noise | 3 each | under 0.5 min | 0.5 min | CI, wall time |
| back_end | 3 | 2.4 to 2.6 min | | CI, rusage |
| rectifier_settling | 3 | under 0.1 min | | CI, rusage |
| logic_bench | 1 | under 1 s | 5 min | CI, wall time |
| comparator pair's configuration (DRC, LVS, extraction, channel_delay, fault) | 1 | about 1 min | | CI, wall time |
| planted faults (gain, layout, logic) | 3, 1 and 1 | under 0.5 min | | CI |
| window_50k | outside CI | 32 min with the kit-cell sequencer, before the clean pair was slowed | | make window-50k at tt |

The last CI run of this version on a fresh clone with an empty HOME took 47 minutes on 8 cores and about 347 CPU minutes of ngspice analysis, against the plan's 65 minutes and 450 CPU minutes. The whole-circuit decks took 208 of them and the offset bench 127. Against the version before, on the schematic pair, the extracted pair with its 2,125 capacitors costs phase_equal 19%, phase_small 21% and function 16% more CPU, and the offset bench about half as much again, partly from its search's 5 ns step limit and 1 fC chgtol. The two CI runs before this one, on earlier commits of the drawn pair, each stopped in offset samples at tt (the note Offset bench stopped on the extracted pair). In this run one of the four samples of offset_electrodes, a reported row, stopped at 11.04 us after the search; a copy of it with chgtol at 1 fC ran through (0.188 mV), and the bench is left as it is, so that row stands on three samples.

The offset bench misses its 1.5 minutes on average. Half of each run is its three power-ups and their settling, which the figures at ss_cold need (the note Offset bench run time), and the other half is its eight threshold reads, each about 500 to 700 Newton iterations a crossing and twice that when the two channels cross apart.

Two levers of the plan were not taken, because the decks meet their budgets without them. The unknown comparator's clean copy still switches every period only to load its stage 2, and the trim arrays keep their 124 gate switches and inverters, which sit static in every whole-circuit deck and cost about a sixth of the circuit's device evaluations. Moving the extraction's coupling capacitors under 0.05 fF, 938 of them and 16 fF in all, is a third lever, which DR30 allows only with a recorded channel_delay run, and it was not taken.
