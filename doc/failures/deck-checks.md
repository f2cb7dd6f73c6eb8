# Whole-circuit deck checks that could not fail

The function and phase decks checked their windows with `let window_faults = (done_before_reference > 0.6) + ...`. In ngspice's control language `>` and `<` redirect output, so the line stopped with "ambiguous output redirect", window_faults was never set, and a window that never closed passed. The magnitude was never measured either, because `meas tran vdc avg v(mag_p,mag_n)` finds no vector. The decks now compare with gt and lt, measure a difference made with let, preset every measured value and stop with an error when any of them is still unset.
