# Long runs

These runs are too long for CI. You start each one with a make target, and its result is kept here with the run that made it. Every figure below comes from the schematic with estimated wire loads.

## Back end at three corners

`make back-end` drives xor_pair, sequencer and integrator from ideal-edged square waves through kit inverters, at 1 MHz with the unknown lagging by 19.4 deg, range code 20. It runs one XOR window and one reference window.

| Corner | vref (V) | vxor (V) | phase (deg) | error (deg) |
|---|---|---|---|---|
| tt | 0.398 | 0.0858 | 19.403 | 0.003 |
| ss_cold | 0.338 | 0.0729 | 19.420 | 0.020 |
| ff_hot | 0.461 | 0.0995 | 19.436 | 0.036 |

These runs were made with `signoff sim benches/long.toml back_end` at each corner, with the steering pair driven from cross-coupled nors. Their CPU time was not recorded. The deck checks only the 19.4 deg lag, where each XOR pulse is 54 ns wide, so it does not yet show the width dependence of the charge per pulse at 1.0 deg.

## Window length at 50 kHz with noise

`make window-50k` runs the sense channel and the sequencer at 50 kHz for one window, with a seeded Gaussian noise current across the sense resistor. The deck sizes the noise from its own .noise run first: 0.36 uA rms in parallel with the excitation, which is 0.14 mV rms at the channel input. It then measures the window's length in periods and counts the raw and clean rising edges inside it.

| Corner | Window (periods) | Raw rising edges | Clean rising edges | CPU |
|---|---|---|---|---|
| tt | 15.999 | 16 | 16 | 32 min |

The window closed after 16 periods with one clean edge a period, from `make window-50k` on the schematic. The raw comparator did not chatter in this run either, so the run shows that the window holds with noise of this size but does not exercise the hysteresis against chatter. The hysteresis itself is 1.6 to 2.6 mV at the channel input, ten to fifteen noise sigmas, from the hysteresis bench. The other corners have not been run.

## Phase decks

`make phase` runs phase_small and phase_equal at tt. Each simulates 62 us of the whole circuit, about an hour of CPU at the function deck's rate. Neither has been run on this version of the circuit, so their rows have no figure.
