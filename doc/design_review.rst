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
     - A field trim repeats the search in place with the electrodes connected
       and the excitation off. The model places the stage offset ahead of its
       source-dependent DC gain.
     - offset bench prints electrode_shift_mv (-0.98 to 1.55 mV over 30
       samples at tt, on the schematic, signoff sim offset). The model rows are not built yet.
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
     - headroom bench, row headroom at every corner (50 mV). The row misses
       for now, because its criterion counts the limiting comparator stages'
       on devices, and stands in the pending list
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
revised plan. The rows below are those whose fix is in the design now.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - The whole-circuit transient stopped with a too small time step at
       s_clean edges, at 20.7 us in the function deck, so the function rows
       had no figure. The clean path's Schmitt trigger snapped with nothing
       to bound it, and the kit flops' latches flipped inside one time step
       because their 1 fC swings sit below ngspice's default chgtol. The
       integrator's steering pair also broke before it made at each pulse
       start, so its tail node flew.
     - high
     - s_clean comes from a pair with a cross-coupled load on stage 2, whose
       tail current and 24 fF on each load node bound the regeneration. The
       decks set chgtol to 1e-15. Cross-coupled nors drive the steering pair,
       so the side that turns on always switches first.
     - function bench at tt in CI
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

