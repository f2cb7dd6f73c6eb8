phase_small: 40 mV sense and 20 mV unknown at 1 MHz, lags of 1.0 and 19.4 deg
.param unknown_amplitude=20m
.param xor_windows=2
.include $ROOT/benches/phase.inc
.end
