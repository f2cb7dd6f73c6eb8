# Back-end bench stops with trapezoidal integration

The back-end bench ran in half the time with trapezoidal integration at reltol 1e-3, but at ss_cold it stopped at 34 us with a too small timestep on a stimulus inverter's input and printed empty figures. Gear at reltol 1e-3 ran but shifted the phase by 0.04 deg. The bench now uses gear at reltol 1e-4, presets every reading and refuses a run whose readings are missing.

The bench later stopped at 34.25 us at ss_cold under gear too, at a clean edge where the s and sb sources break at the same instant. The sources of sb and ub now start 1 ps late, which ends the stop and leaves the phase within 0.001 deg of a run with a 1e12 ohm shunt on every node.
