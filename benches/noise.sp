noise: channel input noise and the phase jitter of one measurement
.include $ROOT/circuits/comparator_pair.spice
.include $ROOT/circuits/wold_phase.spice
.include $ROOT/benches/harness.inc

* Unknown channel source through 2 x 100 ohm
vunknown unknown_p unknown_n dc 0 ac 1
runknown_return unknown_n vcm_return 1m
rsource_p unknown_p zin_p 100
rsource_n zin_n vcm_return 100
rsense_short sense_p sense_n 1m
rsense_return sense_n vcm_return 1m
vrst rst_level 0 dc 1
vsel sel_level 0 dc 0

* Use the sparse solver, because KLU breaks .noise.
.option sparse

.control
set num_threads=1
* Take the noise at the stage output, as the comparator's input sees it.
noise v(xdut.amp_u_p, xdut.amp_u_n) vunknown dec 20 1k 100meg
setplot noise2
let output_rms = sqrt(onoise_total)
setplot noise1
let gain_db = db(mag(onoise_spectrum)) - db(mag(inoise_spectrum))
meas noise gain_at_1meg find gain_db at=1meg
let gain_at_1meg_v = 10^(gain_at_1meg/20)
setplot noise2
let input_noise_uv = 1e6*output_rms/gain_at_1meg_v
echo "input_noise_uv = $&input_noise_uv"

* Jitter of one 16-period measurement at 40 mV
* Each XOR pulse has one edge of each channel; 32 pulses average.
let slope_v_per_s = 2*pi*1e6*40e-3
let edge_jitter_s = 1e-6*input_noise_uv/slope_v_per_s
let phase_jitter_deg = 360*1e6*sqrt(2)*edge_jitter_s/sqrt(32)
let edge_jitter_ns = 1e9*edge_jitter_s
echo "edge_jitter_ns = $&edge_jitter_ns"
echo "phase_jitter_deg = $&phase_jitter_deg"
.endc
.end
