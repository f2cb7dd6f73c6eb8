Design review
=============

The plan of wold-phase was reviewed before any design work, by reviewers who had
no part in it and had only the specification and the plan. They worked concrete
cases by hand against the kit's process specification and models. The table
keeps each fault they showed, how the design answers it, and the bench or run
that covers it now. A row whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The input pair puts about 0.3 pF on each summing node. With Rf parallel
       Rin at 80 kohm that is a pole near 6.6 MHz in the feedback factor, under
       the 20 MHz crossover, and the differential loop keeps only 23 to 35 deg
       of margin. The CM sense resistors make a similar pole in the CM loop.
     - high
     - Lead capacitors across Rf and Rin keep the feedback factor flat, sized
       with the summing-node capacitance at ss_cold. The CM sense resistors are
       bypassed by small capacitors.
     - loop bench, rows ia_dm_phase_margin and ia_cm_phase_margin at every
       corner
   * - DR2
     - At 50 kHz and 85 C the unit current is 25 to 30 nA, so 35 pA of
       leakage is 0.2 deg. A short reset switch at zero Vgs leaks 0.1 to 1.3 nA
       there, which is 0.9 to 7 deg.
     - high
     - The capacitor sits on a 0.2 V reset level, so the off switch has a
       negative Vgs. The switch is short and T-connected. Vref is near 0.4 V.
     - integrator_hold bench, row integrator_hold at every corner (30 pA)
   * - DR3
     - At 50 kHz the sense input crosses zero at 12.6 uV/ns. With 0.3 mV rms
       of noise a comparator without hysteresis toggles one to two extra times
       a crossing, and the counter closes the window early.
     - high
     - The counter is clocked by s_clean, a copy with hysteresis.
       The window opens and closes on the same clean edge, and the integrator
       still takes the raw s and x.
     - make window-50k, a 50 kHz window-length run with seeded noise sized
       from .noise, recorded in the long runs: 16 periods at tt on the
       schematic. The raw comparator did not chatter in that run, so the
       hysteresis (1.6 to 2.6 mV at the channel input, hysteresis bench,
       row clean_hysteresis, reported) is shown by its own measurement, not
       by rejected chatter.
   * - DR4
     - The tester trims with the inputs tied to vcm, where the stage's own
       offset sees a DC gain of 4.96. With the electrodes' 100.5 kohm in
       series it sees 2.99, so about half of the stage offset returns at the
       channel input and can fold the XOR at 1 MHz.
     - high
     - A field trim was planned first and is dropped. A matched coupling
       network between each stage and its comparator blocks the stage's
       offset, so the production code holds behind any source (DR11).
     - offset bench prints electrode_shift_mv, row electrode_shift. The model
       rows are not built yet.
   * - DR5
     - The 40/20 mV case was budgeted against 2.5 deg, but the function and
       model rows hold the same case to 1.5 deg. Residuals of 0.4 mV of
       opposite sign fold 0.72 deg alone.
     - medium
     - The 40/20 case is budgeted against 1.5 deg. The overdrive-dependent
       delay difference is held to 1.1 ns at ss_cold.
     - comparator_delay bench, row comparator_delay at every corner (0.18 to
       0.41 ns on the schematic, CI run); the function row at tt (1.33 deg on
       the schematic, CI run); the phase_small row, whose deck runs outside
       CI for now
   * - DR6
     - With the trim LSB a mirror of the tail, the step follows the overdrive
       and grows about 14% from 27 to 85 C, reaching the 0.35 mV limit at
       ff_hot.
     - medium
     - The LSB comes from a replica of the stage-1 pair driven by ibias
       across rppd, so the step follows rppd alone. A half-step cell, off in
       test, centres the search's residual.
     - offset bench, rows trim_step and offset_trimmed; offset_drift reported
   * - DR7
     - cm_ia taken as VDD less a load drop leaves the stage's PMOS source and
       cascode 0.24 to 0.27 V at ff_hot. A comparator pair with a 0.38 V drop
       needs an overdrive that leaves its tail no room at ss_cold.
     - medium
     - cm_ia = VDD/2 + 0.1 V from a divider. Comparator pairs of L 0.5 to
       1 um in moderate inversion with about 0.3 V of load drop.
     - headroom bench, row headroom at every corner (50 mV), measured at
       balance since DR15. Met after the resize of the comparator, bias and
       integrator: 67.5 mV at tt, 55.8 mV at ss_cold, 57.2 mV at ff_hot
   * - DR8
     - The phase budget left out noise and the sense channel's duty cycle,
       which together bring the 1 MHz sum to 1.0 to 1.3 deg.
     - medium
     - The budget carries noise at 3 sigma from .noise and a reference
       duty-cycle line.
     - noise bench, rows input_noise and phase_jitter, reported (0.15 mV
       rms and 0.054 deg rms at tt, on the schematic, an estimate from
       .noise)
   * - DR9
     - The 1 Mohm, 5 pF low-pass passes a ripple of 20 to 32% of Vdc at
       50 kHz, and the plan did not say which Vdc the magnitude uses.
     - medium
     - Vdc is the mean of mag_p - mag_n over the window's whole periods.
     - function bench, row function_magnitude at tt
   * - DR10
     - With the plan's own estimates, CI takes about 48 minutes on 8 cores,
       and the 8-minute phase deck was a guess.
     - medium
     - Each bench's minutes are measured and kept in the README. Planted
       faults aim at the short benches.
     - the README's run-time table

A second round reviewed the first transistor-level cut, its runs and the
revised plan. The rows below give each case with the fix that the design now
carries, or the work that is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The production search cancels the stage's offset at a DC gain of
       5.0, but behind the electrodes' 100.5 kohm that gain is 3.0. The first
       cut's offset bench showed the held code moving the unknown channel by
       -0.98 to 1.55 mV over 30 samples at tt, up to 4.4 deg on 20 mV at
       1 MHz.
     - high
     - A matched coupling network (12 pF cap_cmim, 4.7 Mohm rhigh, corner
       near 2.8 kHz) sits between each stage and its comparator, so the
       search trims the comparator alone and the code holds behind any source.
       The field trim is dropped.
     - offset bench prints electrode_shift_mv; row electrode_shift (at most
       0.05 mV, every corner, 8 samples). The model rows with the production
       code are not built yet
   * - DR12
     - The half-step cell and the input shunt shared the test pin, so a field
       trim could not run as planned.
     - medium
     - Falls away with the field trim. The one production search runs with
       test high.
     - none needed
   * - DR13
     - vint was the integrating capacitor itself, so a 1 pF sampling reader
       holding an earlier reading moved a 1 deg reading by about 8 deg. The
       magnitude outputs have about 1 Mohm per side.
     - medium
     - A unity-gain follower with a PMOS pair drives vint. The README's pin
       table gives each analog output's source, largest load and read window,
       and the whole-circuit decks read vint through a switched 1 pF capacitor
       that holds the previous reading.
     - follower bench, row follower_error; loop bench, row
       follower_phase_margin; function and phase decks
   * - DR14
     - The whole-circuit transient stopped with a too small time step at
       s_clean edges, at 20.7 us in the function deck, so the function rows
       had no figure. The clean path's Schmitt trigger snapped with nothing
       to bound it, and the kit flops' latches flipped inside one time step
       because their 1 fC swings sit below ngspice's default chgtol. The
       integrator's steering pair also broke before it made at each pulse
       start, so its tail node flew.
     - high
     - s_clean comes from a pair with a cross-coupled load on stage 2 whose
       1 uA tail and 0.38 pF on each load node give its snap a regeneration
       time constant near 30 ns, three times the offset bench's 10 ns step limit, because
       ngspice retries a failed Newton step of the kit's OSDI models from the
       failed iterate and a snap within one step stopped the run for good.
       The function and phase decks limit the step to 2 ns, the search and
       the offset bench to 10 ns. The kit flops, and with them the decks'
       chgtol of 1e-15, left with the co-simulated RTL (DR27). Cross-coupled
       nors drive the steering pair, so the side that turns on always
       switches first.
     - function, phase_equal and phase_small at every corner and sample in
       CI; offset bench at every corner and sample in CI
   * - DR15
     - The headroom row counted the on devices of the comparator's limiting
       stages, which leave saturation by design, so it could not show a
       collapsed current source.
     - medium
     - The bench takes the devices' state at balance (test high, the held
       code) at the end of a transient, names every device in full, and
       judges bias sources, cascodes and the linear stages' devices by role.
     - headroom bench, row headroom at every corner. Met at every corner
       since the comparator's rail converters fold each side through its own
       mirror, its tails run at a lower density, the bias cascode's source sits
       below nbias, and the integrator's cascodes and follower drive were
       resized
   * - DR16
     - The stages' rppd arms were 2 um wide, about 0.12 mm² for both stages.
     - low
     - The units are 0.5 um wide, the kit's minimum, an eighth of the 2 um
       bodies' area. The gain's ratio matches to about 0.12% (one sigma).
     - ia_gain row, and the gain bench with mismatch samples; the area in the
       README
   * - DR17
     - At the first cut's cost the phase rows' runs alone exceed CI's time.
     - high
     - Budget from measured minutes, one reference window and only the XOR
       windows a row needs, reltol 1e-3 once it agrees with 1e-4.
     - README's run-time table. Still open: reltol 1e-3 still stops where
       the clean path's first inverter switches within one 2 ns step, and at
       reltol 1e-4 with the 2 ns step the function deck takes about 50 CPU
       minutes at tt, so the phase rows stay outside CI
   * - DR18
     - The coupling network passes Cc/(Cc + Cin), which with the first cut's
       stage 1 would raise the channel-referred step past 0.35 mV.
     - high
     - Stage 1 is half its former area at 22 fF of input capacitance against
       12 pF, a ratio of 0.993 or more at every corner, and the step is aimed
       with the ratio included.
     - trim_step row, every corner
   * - DR19
     - When test falls the electrodes' 10 nF charges for about 0.5 ms while
       the stage's DC gain moves from 5.0 to 3.0, and the network passes part
       of that step.
     - medium
     - The wait after power-up, test release or an electrode change is at
       least 2 ms, given in the README.
     - offset_electrodes bench, reported row offset_after_electrodes
   * - DR20
     - vint ran from 0.18 to 0.71 V, which no single input pair follows.
     - medium
     - The integrating capacitor is 20 pF, so vint stays between the reset
       level and about 0.47 V at every corner and code, inside the PMOS
       pair's range.
     - follower bench, row follower_error (at most 0.05 deg)
   * - DR21
     - About 1.2 pF of lead capacitance across Rin turns the electrodes'
       series resistance into 0.16 deg at 1 MHz.
     - medium
     - A 32 um² input pair with cascodes and 38 fF lead capacitors, 0.15 pF
       across Rin. The smaller pair keeps the feedback factor up with the
       smaller leads, which widen the band of the resistors' noise by about a
       quarter of its rms.
     - input_phase bench (stage_phase_error_deg, reported); function row
   * - DR22
     - The reset level came from an 83 kohm divider, so a 1.25 us rst left
       about a quarter of the previous reading.
     - medium
     - While rst is high a 4 kohm rppd divider holds the level, which settles
       the capacitor within the stated rst width of 1 us.
     - follower bench prints the residual after a 1 us rst
   * - DR23
     - The window check of the function and phase decks used `>` and `<`,
       which redirect output in ngspice's control language, so it never ran
       and an unclosed window passed. The magnitude's meas named
       v(mag_p,mag_n), which it cannot read, so the magnitude was never
       measured.
     - high
     - The decks compare with gt and lt, measure a let vector, preset every
       result and stop with an error when one is still unset.
     - function bench at tt in CI; the phase decks
   * - DR24
     - The stages' input networks load the excitation path, and in the first
       cut the pins already differed by 1.69 deg for a 1.01 deg load.
     - high
     - Smaller lead capacitors, rppd units at the kit's minimum width and a
       smaller input pair, about 0.25 pF a side at 1 MHz.
     - input_phase bench, row input_phase (at most 0.10 deg, every corner). It
       reads 0.080 to 0.085 deg at the sign-off corners and 0.078 to 0.088 deg
       at the crossings
   * - DR25
     - The DC across the load moved the crossings apart, so one XOR pulse a
       period was 1 ns wide, and a charge error per pulse did not cancel.
     - high
     - The coupling network removes the DC from the comparators, so the
       pulses stay wide and alike.
     - phase_equal and function rows. Still open: the back end at 1.0 deg
       with real comparator edges
   * - DR26
     - The decks ran the six-step search as operating points. At ss_cold
       every other op of the whole circuit failed and fell back to a
       transient op, after which the comparators read low, so the search
       landed on code 42 where the offset bench finds 31.
     - high
     - The search is a transient in trim mode that applies each code, waits
       0.5 us and reads both signs. The decks print the codes.
     - function bench prints code_u and code_s (31 and 31 at tt and at
       ss_cold without mismatch, on the schematic)


A third round reviewed the landed corners work: a CI run on a fresh clone,
the netlists and the layout script, and runs on copies that changed one thing
at a time. The rows below are the cases that the decks, the logic and the
drawn comparator pair answer. The folding floor (DR34) is not taken yet.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - The whole-circuit deck cost about 55 CPU seconds for each simulated
       microsecond, so phase_equal, phase_small and power stayed outside CI
       with no figure at ss_cold, ff_hot or with mismatch. The kit-cell
       sequencer's flops cost a third of every Newton iteration.
     - high
     - The window flop, the counter and done are RTL (``rtl/sequencer.sv``),
       co-simulated through d_cosim from a Verilator library, with kit cells
       for the select, gating and steering and a kit buffer at each bridge.
       Icarus serves one analysis a process, and the decks run two. The
       decks keep trtol at 7, drop the flops' chgtol and settle 1 us
       shorter.
     - phase_equal (4 samples at every corner), phase_small, power and
       function in CI, each bench's CPU minutes in the README
   * - DR28
     - The offset bench simulated 83 us a run at a 10 ns step limit, 5.6 CPU
       minutes, 275 of the CI's 347 CPU minutes.
     - high
     - The bench keeps its three transients and their settling, which the
       figures at ss_cold need, and reads each triangle train for one period
       from its entry peak. Codes 31 and 32 are read in a train sized from
       the untrimmed offsets, and every code change passes through code 63.
       It takes about 1.6 times fewer Newton iterations than before, 1.46
       and 1.84 CPU minutes a run on average in two CI runs, so the
       1.5-minute budget is still missed (the note Offset bench run time).
     - the offset bench's CPU minutes in the README
   * - DR29
     - The comparator pair's script was a small placer and router that read
       the device list, split every device into 0.15 um fingers over rows
       360 um wide and joined them on Metal3 tracks and Metal4 spines. The
       pair came to 119,657 um², each stage-1 output carried 153 to 197 fF
       against 8 fF in the schematic, comparator_delay read 1.40 ns on the
       extraction and the channels switched 620 ps apart at ss_cold, so the
       whole-circuit rows ran on the schematic.
     - high
     - A short hand-written script draws one comparator and places it twice,
       the sense channel mirrored. It calls the kit's generators, gives each
       device group its coordinates and pattern (S5S, CDDC and ABBA, EFFE
       and GHHG) and draws each row's tracks, each net's column and a few
       Metal4 straps. Paired rows that hold the same units share one channel
       of drain and source tracks. The stage-1 pair is eight 0.6 um fingers
       a side, and the step reference's rppd is 13.1 um, which brings the
       trim step back to 0.308 to 0.314 mV at tt (the note Wider stage-1
       fingers raised the trim step). The pair takes 26,635 um², each input
       4.9 fF and each stage-1 output 35.0 to 36.7 fF, 5 to 7 fF over the
       aim of 30 fF (the note Hand-drawn pair's stage-1 outputs carried 56
       fF). channel_delay reads 0 ps at tt and ss_cold and 1 ps at ff_hot
       (CI, signoff run signoff/comparator_pair.toml, extracted).
     - comparator_pair configuration (DRC, LVS, channel_delay at every
       corner, the planted pattern slip); every whole-circuit row of
       wold_phase on the extracted pair
   * - DR30
     - The finger merge moved every coupling capacitor under 1 fF between two
       signal nets to vss on both nets, which removed the crosstalk between
       the trim wires and the stage-1 outputs that the pair's own notes
       named as the cause of the channels' difference.
     - medium
     - The merge keeps every capacitor as Magic wrote it, 2,125 in the pair,
       and only merges parallel fingers. The mirrored drawing gives each
       wire of one channel a twin in the other, and no wire of one channel
       crosses the other's devices, so channel_delay reads at most 1 ps with
       the coupling kept. No capacitor is moved, so no run comparing the two
       netlists is needed.
     - channel_delay on the extraction with its coupling, in the pair's
       configuration
   * - DR31
     - The crossings run found the headroom row missed at two crossings and
       recorded the figures without naming them as misses in the results.
     - low
     - Neither is mended, and both are listed as crossing misses in the
       README's results. At ff_hot_low the follower's output device keeps
       28.1 mV, because its drain is vint at the 0.183 V reset level and no
       density brings its Vdsat below about 0.13 V at 85 C. At
       ss_fast_passives the stages' tails keep 47.7 mV and the comparators'
       stage-1 tails 49.7 mV, because cm_ia is about 10 mV lower.
     - make crossings runs the headroom bench, recorded in the long runs
       (schematic, no mismatch)
   * - DR32
     - The function deck read the reference load's 200.0 ohm 3.0% low at tt
       and 6.2 to 6.5% low at ss_cold. The stage's output peak was right.
       The rectifiers' low-pass of 1 Mohm with 5 pF and the pin's 1 pF, a
       time constant of 6.5 us at tt and 9.4 us at ss_cold, had not settled
       in the window that opens 20 us after the excitation starts.
     - high
     - The low-pass keeps its 1 Mohm, which loads the stages, and its
       capacitor falls to 1 pF, so the time constant with the pin's 1 pF is
       2.2 us at tt and 3.1 us at ss_cold. The README's pin table states that
       the magnitude is read from 20 us after the excitation starts, and the
       50 kHz ripple of up to ±53% that the mean over whole periods takes
       out. The function deck reads the load 1.31% low at tt and 1.22% low
       at ss_cold (schematic, no mismatch).
     - rectifier_settling bench in CI, row rectifier_settling at every corner
       (at most 0.5%), and function_magnitude
   * - DR33
     - The phase read depends on the numerics at the scale of the stretch
       row: 1e-3 read 0.14 deg high and trapezoidal integration at 1e-3
       0.24 deg low.
     - high
     - Every whole-circuit deck runs gear at reltol 1e-4. The function deck
       at tt read 1.40803 deg and 3.0208% at 1e-4 and 1.41107 deg and
       3.0207% at 5e-5, 0.003 deg and 0.0001% apart (schematic). reltol
       2e-4 read within 0.001 deg of 1e-4 on the deck before the code hold
       but stopped in a mismatch sample's search, so it was not taken.
     - the convergence runs, recorded in the README
   * - DR35
     - A deck that starts from an operating point puts every comparator at
       balance and the clean pair inside its hysteresis, where the first
       cut's ops failed.
     - high
     - No deck starts from an op. The decks keep the supply ramp with the
       settling 1 us shorter, and the harness holds code 63 until test has
       fallen, so no comparator sits at balance while its network settles.
     - function and phase decks at every corner and sample
   * - DR36
     - If a counter could leave reset on another clean edge than the window
       flop, a window would span 15 or 17 periods and done would still
       rise.
     - medium
     - The RTL counts only while the window is open. The logic bench
       releases rst 500, 5, 2 and 1 ns and 1 ps before a clean edge, on it
       and the same times after it, and during an open window, and checks
       16 periods each time.
     - logic_bench in CI, row logic_reset and its printed
       reset_window_failures
   * - DR37
     - The trim step spreads from 0.288 mV at ff_hot to 0.343 mV at ss_cold,
       and a crossing of wcs passives with 85 C could leave the window.
     - medium
     - The offset bench runs at the four crossings. The step reads 0.2773 mV
       at ss_fast_passives and 0.3504 mV at ff_slow_passives. It follows
       rppd, and over the seven corners it spans a ratio of 1.264 against
       the window's 1.25, so no new aim fits. Both are listed as crossing
       misses. On the drawn pair, with the stage-1 pair's wider fingers and
       the step resistor at 13.1 um, the step reads 0.2723 and 0.3532 mV
       there, a ratio of 1.30, and 0.294 to 0.335 mV at the sign-off
       corners.
     - make crossings runs the offset bench, recorded in the long runs
       (schematic, no mismatch)
   * - DR38
     - The back end added charge to narrow pulses. It read 1.223 deg for a
       1.0 deg lag and 0.838 deg for 0.5 deg at tt, so about 0.23 deg of
       the whole circuit's 0.40 deg at 1 deg came from it. The off side's
       cascode drained its source node between pulses, the tail refilled it
       at the next pulse start, and after a narrow pulse the dummy side paid
       the tail's recharge.
     - high
     - The cascodes are the steering pair, each gate switched between the
       cascode line and vdd behind a buffer of its own side's input, so no
       node floats. The line takes its current from a copy of the reference
       diode and carries 4 pF to vss, because the gates' charge at each edge
       moved the range current and the tail. The back end reads within
       0.032 deg at 0.5, 1.0, 3.0 and 19.4 deg at every corner and at the
       four crossings (schematic, no mismatch). With mismatch it spreads to
       -0.040 to +0.062 deg at 1.0 deg and -0.098 to +0.076 deg at 19.4 deg
       over four samples at tt, where the old back end spread -0.120 to
       +0.113 deg at 19.4 deg on the same seeds (the note Back end added
       charge to narrow pulses). The function deck reads 0.168 deg at tt,
       where it read 0.395 deg.
     - back_end bench in CI at every corner, row back_end_narrow (at most
       0.05 deg at 1.0 deg), and phase_equal and function
   * - DR39
     - Off the 50 kHz grid the rounded range code moves Vref by up to a
       third, outside the README's single range.
     - low
     - The README's Operation section gives that range on the grid and the
       scaling between.
     - documents only, no bench
