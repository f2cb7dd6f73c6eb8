phase_equal: 40 mV on both channels at 1 MHz, lags of 1.0 and 19.4 deg
.param unknown_amplitude=40m
.include $ROOT/benches/phase.inc
.end
