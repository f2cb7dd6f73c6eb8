# Long runs

These runs are too long for CI. You start each one with a make target, and its result is kept here with the run that made it. Every figure below comes from the schematic with estimated wire loads.

## Back end with the kit-cell and the co-simulated sequencer

The back-end bench drives xor_pair, sequencer and integrator from ideal-edged square waves through kit inverters at 1 MHz, range code 20. It now runs in CI at every corner at lags of 0.5, 1.0, 3.0 and 19.4 deg (the README's results). Before that it ran here at 19.4 deg alone, on the integrator whose steering pair sat above cascodes that stayed on (the note Back end added charge to narrow pulses).

On that integrator, the bench with the Verilator library that the decks use read the phase within 0.0015 deg of the kit-cell sequencer at every corner (schematic, `signoff sim benches/long.toml back_end --corner tt,ss_cold,ff_hot` for the co-simulated runs, and copies of the run folder with the earlier cell for the kit-cell runs). So the co-simulated sequencer's own delay enters no figure.

| Corner | Kit-cell sequencer (deg) | Co-simulated sequencer (deg) | CPU, kit cells | CPU, co-simulated |
|---|---|---|---|---|
| tt | 19.4045 | 19.4047 | 2.3 min | 1.0 min |
| ss_cold | 19.4260 | 19.4275 | 2.4 min | 0.8 min |
| ff_hot | 19.3999 | 19.3998 | 2.1 min | 0.8 min |

The window 50 kHz run below was made with the kit-cell sequencer and has not been rerun with the co-simulated one.

## Window length at 50 kHz with noise

`make window-50k` runs the sense channel and the sequencer at 50 kHz for one window, with a seeded Gaussian noise current across the sense resistor. The deck sizes the noise from its own .noise run first: 0.36 uA rms in parallel with the excitation, which is 0.14 mV rms at the channel input. It then measures the window's length in periods and counts the raw and clean rising edges inside it.

| Corner | Window (periods) | Raw rising edges | Clean rising edges | CPU |
|---|---|---|---|---|
| tt | 15.999 | 16 | 16 | 32 min |

The window closed after 16 periods with one clean edge a period, from `make window-50k` on the schematic. The raw comparator did not chatter in this run either, so the run shows that the window holds with noise of this size but does not exercise the hysteresis against chatter. The hysteresis itself is 1.6 to 2.6 mV at the channel input, ten to fifteen noise sigmas, from the hysteresis bench. The other corners have not been run.

## Function deck at ss_cold

The function deck is judged at tt in CI. With the slowed clean pair and the 2 ns step, before the headroom resize and the smaller input network were merged, it ran through at tt and, for the first time on this version, at ss_cold (schematic, run folders build/s/fn_clean).

| Corner | Codes (u, s) | Phase read for 1.013 deg | Phase error | Magnitude read for 200.0 ohm | Magnitude error | CPU |
|---|---|---|---|---|---|---|
| tt | 31, 31 | 1.459 deg | 0.446 deg | 194.6 ohm | 2.70% | 52 min |
| ss_cold | 31, 31 | 1.524 deg | 0.510 deg | 187.7 ohm | 6.16%, missed | 51 min |

The magnitude missed its 5% at ss_cold, a corner that the locked row does not judge, because the rectifiers' low-pass had not settled in the deck's window. With the 1 pF low-pass the deck reads 197.4 ohm (1.31% low) at tt and 197.6 ohm (1.22% low) at ss_cold, with codes 31 and 31 and phase errors of 0.395 and 0.358 deg (run folders build/s/fn_rect and build/s/fn_rect_ss, 12.1 and 11.9 CPU minutes). The note Magnitude low at ss_cold gives the cause and the fix. The CPU times were taken with the machine loaded by about eight other simulations.

## Corner crossings

`make crossings` runs each block's shortest bench once at four crossings that the specification's ranges allow, besides the three sign-off corners: slow and cold at the high supply (ss_cold_high: ss, wcs passives, 0 C, 1.32 V), fast and hot at the low supply (ff_hot_low: ff, bcs passives, 85 C, 1.08 V), slow transistors with fast passives (ss_fast_passives: 0 C, 1.08 V) and fast transistors with slow passives (ff_slow_passives: 85 C, 1.32 V). The corners are defined in `benches/crossings.toml`. The figures below come from the present circuit without mismatch, with the comparator pair extracted from its hand-drawn layout and every other block on its schematic. The runs came before the bias block's two 1 pF line decouplers, which move no DC figure.

| Row | Limit | ss_cold_high | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|
| ia_gain | 3.88 to 4.12 | 3.983 | 3.950 | 3.957 | 3.980 |
| ia_dm_phase_margin (deg) | at least 45 | 61.9 | 51.5 | 52.9 | 59.9 |
| ia_cm_phase_margin (deg) | at least 45 | 59.9 | 63.0 | 58.1 | 66.0 |
| follower_phase_margin (deg) | at least 45 | 70.7 | 62.4 | 65.7 | 67.3 |
| follower_error (deg) | at most 0.05 | 0.0041 | 0.0070 | 0.0067 | 0.0043 |
| input_phase (deg) | at most 0.10 | 0.085 | 0.080 | 0.078 | 0.087 |
| comparator_delay (ns) | at most 1.1 | 0.264 | 0.728 | 0.446 | 0.366 |
| integrator_hold (pA) | at most 30 | 0.87 | 6.10 | 0.73 | 15.1 |
| clean_hysteresis (mV), reported | | 1.87 | 2.52 | 2.34 | 1.98 |
| headroom (mV) | at least 50 | 95.7 | 28.1 (missed) | 47.8 (missed) | 57.3 |
| trim_step (mV), mean and major carry | 0.28 to 0.35 | 0.3396 and 0.3322 | 0.2893 and 0.2835 | 0.2766 and 0.2723 (both missed) | 0.3532 (missed) and 0.3477 |
| offset_trimmed (mV) | at most 0.4 | 0.0027 | 0.0022 | 0.0000 | 0.0033 |
| electrode_shift (mV) | at most 0.05 | 0.0006 | 0.0121 | 0.0012 | 0.0010 |
| offset_untrimmed (mV), reported | | 0.3347 | 0.2854 | 0.2768 | 0.3451 |
| offset_drift (mV), reported | | 0.0010 | 0.0316 | 0.0014 | 0.0003 |
| rectifier_settling (%) | at most 0.5 | 0.028 | 0.00002 | 0.00008 | 0.0055 |
| back_end_narrow (deg), error at 1.0 deg | at most 0.05 | 0.006 | 0.018 | 0.009 | 0.029 |
| back end's error at 0.5, 3.0 and 19.4 deg (deg), reported | | +0.026, -0.020, -0.024 | -0.011, -0.026, -0.032 | +0.018, -0.008, -0.009 | -0.031, -0.028, -0.029 |

Each bench ran once at the four crossings, six runs at a time (`make crossings JOBS=6`, 11 minutes, 27 CPU minutes), with `signoff sim benches/crossings.toml BENCH --corner ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives --samples 0 -j 2 --out build/crossings/BENCH`, which is what `make crossings` runs for each bench. The codes were 31 and 31 at every crossing. The table gives the CPU time of each bench's four runs together, as `time` read it, and ngspice's analysis time a run where the deck ends with its resource usage.

| Bench | Rows | CPU time of the four runs | ngspice analysis time a run |
|---|---|---|---|
| gain | ia_gain | 30 s | |
| loop | both stage margins, follower_phase_margin | 54 s | |
| input_phase | input_phase | 49 s | |
| offset | trim_step, offset_trimmed, electrode_shift, offset_untrimmed, offset_drift | not timed | 147 to 164 s on the extracted pair, 63 to 71 s on the schematic before |
| headroom | headroom | 130 s | 28 to 36 s |
| comparator_delay | comparator_delay | 99 s | |
| hysteresis | clean_hysteresis | 72 s | |
| integrator_hold | integrator_hold | 5 s | |
| follower | follower_error | 31 s | |

Every block works at every crossing. Every row is met there except headroom at two crossings and trim_step at two. An earlier record of these rows, made on earlier versions of the instrumentation stage and the other blocks, agreed within 0.1 deg of phase margin, 0.002 deg of input_phase and 0.007 ns of delay. The clean pair's hysteresis, which is only reported, moved by up to 0.45 mV (1.26 mV then against 1.71 mV now at ss_cold_high). The rectifier_settling row comes from the rectifier with its 1 pF low-pass (run folder build/s/rs_crossings), and its slowest crossing, ss_cold_high, settles as ss_cold does.

Headroom misses at two crossings. At ff_hot_low the follower's output device (xdrive) keeps 28.1 mV, because its drain is vint at the reset level of vdd/6, 0.183 V at 1.08 V, and its Vdsat is 0.155 V at 85 C. A lower density in the follower does not mend it, because the device's Vdsat stays above about 0.13 V at 85 C while its Vgs, which is the mirror copy's drain, falls much faster (the note Headroom misses at ff_hot). At ss_fast_passives the instrumentation stages' tails (xm_tail) keep 47.7 mV and the comparators' stage-1 tails 49.7 mV, because cm_ia is about 10 mV lower with fast passives (the note Headroom misses at ss_cold). The 49.6 mV that an earlier run read there came from the stage-1 tails, before the stage's present input pair.

The trim step misses at both passive crossings, at 0.2723 mV (major carry) and 0.2766 mV (mean) at ss_fast_passives and 0.3532 mV (mean) at ff_slow_passives, on the drawn pair with its wider stage-1 fingers and 13.1 um step resistor. Before the redraw it read 0.2773 and 0.3504 mV there. The step follows rppd, whose spread between bcs and wcs is a ratio of 1.21, and it rises 1.5% from 0 to 85 C with rppd's temperature coefficient. The major carry reads 1.4 to 2.4% below the mean at every crossing. Over the seven corners the step spans 0.2723 to 0.3532 mV, a ratio of 1.30 against the window's 1.25, so no new aim fits them all, and the aim sits at the geometric centre of the three sign-off corners (the note Wider stage-1 fingers raised the trim step). The note Trim step outside its window at the passive crossings has the figures. The trimmed offset and the electrode shift are met at every crossing.

The integrator_hold and headroom rows were run again on the integrator with switched cascodes (run folders build/crossings/integrator_hold_switched and build/crossings/headroom_switched). The hold leakage fell, from 20.7 pA to 15.1 pA at ff_slow_passives, because the idle cascode's gate now sits at vdd, and the headroom stayed within 0.1 mV. The back-end bench ran at the four crossings on the same integrator, 2.9 to 3.4 CPU minutes a run (run folder build/crossings/back_end). Its error stays within 0.032 deg at every lag there, as at the sign-off corners. The whole-circuit decks are not run at the crossings.
