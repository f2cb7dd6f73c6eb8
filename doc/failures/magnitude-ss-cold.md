# Magnitude low at ss_cold

The function deck read the reference load's 200.0 ohm as 194.6 ohm at tt and as 187.7 ohm at ss_cold, a 6.2% error against the 5% limit (schematic, run folders build/s/fn_clean). The locked function_magnitude row judges only tt, so CI passed, but the macro missed its magnitude at the slow corner.

The cause was the rectifiers' low-pass, not the conversion. Each side had 1 Mohm of rhigh with 5 pF of cap_cmim and the pin's 1 pF, a time constant of 6.5 us at tt, 9.4 us at ss_cold and 3.9 us at ff_hot. The deck reads the mean of mag_p - mag_n over 25 to 41 us, only 20 us after the excitation starts at 5.25 us, where that mean had not settled. The stage output's peak was right, and the settled mean of the rectifier alone lies within 0.2% of the full-wave mean at every corner.

The rectifier_settling bench shows it. It drives the rectifier alone with an ideal in-phase 80 mV sine at 1 MHz from 5.25 us and compares the mean over the deck's window with the mean over 79 to 95 us. With 5 pF it read 1.75% at tt, 5.80% at ss_cold and 0.15% at ff_hot (run folder build/s/rs_base).

The fix keeps the 1 Mohm and cuts each capacitor to 1 pF, so the time constant with the pin's 1 pF is 2.2 us at tt, 3.1 us at ss_cold and 1.4 us at ff_hot. The resistor stays, because it loads the stages. With 0.5 Mohm and 3 pF the stages' gain fell by 0.25% at tt and 0.38% at ff_hot, and with 1 Mohm and 1 pF it is unchanged (3.971 at tt, 3.977 at ss_cold, 3.957 at ff_hot). The 50 kHz ripple rises from about ±16% to ±40% of the mean at tt, which the mean over whole periods takes out.

| Run | Corner | Figure |
|---|---|---|
| rectifier_settling, 1 pF (build/s/rs_final) | tt, ss_cold, ff_hot | 0.0016%, 0.029%, 0.00002% |
| rectifier_settling at the crossings (build/s/rs_crossings) | ss_cold_high, ff_hot_low, ss_fast_passives, ff_slow_passives | 0.028%, 0.00002%, 0.00008%, 0.0055% |
| function, 1 pF (build/s/fn_rect) | tt | 197.4 ohm, 1.31% low, phase error 0.395 deg |
| function, 1 pF (build/s/fn_rect_ss) | ss_cold | 197.6 ohm, 1.22% low, phase error 0.358 deg |

The project row rectifier_settling holds the settling within 0.5% at every corner.
