# Long runs

These runs are too long for CI. You start each one with a make target, and its result is kept here with the run that made it. Every figure below comes from the schematic with estimated wire loads.

## Back end at three corners

`make back-end` drives xor_pair, sequencer and integrator from ideal-edged square waves through kit inverters, at 1 MHz with the unknown lagging by 19.4 deg, range code 20. It runs one XOR window and one reference window.

| Corner | vref (V) | vxor (V) | phase (deg) | error (deg) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.398 | 0.0858 | 19.396 | 0.004 | 284 |
| ss_cold | 0.338 | 0.0730 | 19.444 | 0.044 | 332 |
| ff_hot | 0.460 | 0.0992 | 19.394 | 0.006 | 308 |

The ss_cold error comes mostly from gatedb trailing gated by 100 ps on the rising edge and 34 ps on the falling edge.

WINDOW_SECTION

PHASE_SECTION
