# Whole-circuit transient still stops at clean edges

With the Schmitt trigger's inner nodes loaded, the function deck runs past 6.73 us but stops with a too small time step later, at 20.7 us with reltol 1e-4 and rshunt 1e10, at 16.7 us with itl4 200 in place of rshunt, and at 7.73 us in the phase deck. Each stop falls about 230 ns after a falling sense crossing, at a falling edge of s_clean, once rst has fallen and the sequencer counts. The troubled node named is rst, ibias or nbias, none of which moves at that instant, so the cause lies elsewhere and is not found yet. The runs are deterministic, so the same deck stops at the same time on every run. A gmin of 1e-10, trapezoidal integration, a looser vntol, decoupling on the bias lines and plain sources on the logic pins each failed as well. The function and phase rows stay open until the deck runs through.

A shortened phase deck points at the Schmitt trigger again. Run to 9 us, it stops at 7.73 us with 2 fF on the trigger's inner nodes and runs through with 10 fF. That value is not in the circuit yet, because no full-length deck has run with it.
