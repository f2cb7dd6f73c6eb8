phase_equal: 40 mV on both channels at 1 MHz, lag of 1.0 deg
.param unknown_amplitude=40m
.param xor_windows=1
.include $ROOT/benches/phase.inc
.end
