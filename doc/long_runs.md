# Long runs

These runs are too long for CI. You start each one with a make target, and its result is kept here with the run that made it. Every figure below comes from the schematic with estimated wire loads.

## Back end at three corners

`make back-end` drives xor_pair, sequencer and integrator from ideal-edged square waves through kit inverters, at 1 MHz with the unknown lagging by 19.4 deg, range code 20. It runs one XOR window and one reference window.

| Corner | vref (V) | vxor (V) | phase (deg) | error (deg) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.398 | 0.0858 | 19.396 | 0.004 | 284 |
| ss_cold | 0.338 | 0.0730 | 19.444 | 0.044 | 332 |
| ff_hot | 0.460 | 0.0992 | 19.394 | 0.006 | 308 |

These runs were made with `signoff sim` on the back_end deck before the trim array of the comparator changed, which the deck does not contain. The ss_cold and ff_hot runs used a two-diode stand-in for the bias block, and the tt run matched the real block to every printed digit. The ss_cold error comes mostly from gatedb trailing gated by 100 ps on the rising edge and 34 ps on the falling edge.

## Window length at 50 kHz with noise

`make window-50k` runs the sense channel and the sequencer at 50 kHz for one window, with a seeded Gaussian noise current across the sense resistor. The deck sizes the noise from its own .noise run first: 0.36 nA rms in parallel with the excitation, which is 0.14 mV rms at the channel input. It then measures the window's length in periods and counts the raw and clean rising edges inside it.

The run at tt has not produced its figures yet. It stopped with a too small time step at 30.3 us, at the first s_clean edge after rst fell, with the clean inverter's output named as the troubled node. The window-length check of the design review therefore stays open.

## Phase decks

`make phase` runs phase_small and phase_equal at tt. Each simulates 62 us of the whole circuit, about half an hour of CPU. Neither has completed on this version of the circuit yet, so their rows have no figure.
