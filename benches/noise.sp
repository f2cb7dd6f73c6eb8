noise: channel input noise and the phase jitter of one measurement
.include $ROOT/circuits/comparator_pair.spice
.include $ROOT/circuits/wold_phase.spice
.param range_code=20
.include $ROOT/benches/harness.inc

* Unknown channel source through 2 x 100 ohm
* Hold 2 mV on both channels, so the comparators sit at a rail. At balance
* they would amplify their own noise onto the rectifiers' gates.
vunknown unknown_p unknown_n dc 2m ac 1
runknown_return unknown_n vcm_return 1m
rsource_p unknown_p zin_p 100
rsource_n zin_n vcm_return 100
vsense_dc sense_p sense_n dc 2m
rsense_return sense_n vcm_return 1m
vrst rst_level 0 dc 1
vsel sel_level 0 dc 0
vread read_level 0 dc 0

* Use the sparse solver, because KLU breaks .noise.
.option sparse

.control
set num_threads=1

* Check the operating point
* Refuse an op that fell back to a transient one, which leaves the supply and
* the stages elsewhere than in operation.
op
let supply_error = abs(v(vdd) - v(corner_supply))
let output_cm = (v(xdut.amp_u_p) + v(xdut.amp_u_n))/2
echo "op_supply_v = $&v(vdd)"
echo "op_output_cm_v = $&output_cm"
if supply_error gt 0.001
  echo "error: the operating point's supply is not the corner's"
  quit 1
end
if abs(output_cm - v(xdut.cm_ia)) gt 0.1
  echo "error: the unknown stage's output common mode is off cm_ia in the operating point"
  quit 1
end

* Take the noise at the comparator's inputs, behind the coupling network, so
* the bias resistors' noise counts.
noise v(xdut.comp_u_p, xdut.comp_u_n) vunknown dec 20 10k 100meg
setplot noise2
* ngspice gives the integrated noise as an rms value already.
let output_rms = onoise_total
setplot noise1
* Read the gain at the 41st point, which is 1 MHz on 20 points a decade from 10 kHz.
let frequency_check = real(frequency[40])
echo "gain_frequency_hz = $&frequency_check"
if abs(frequency_check - 1e6) gt 1
  echo "error: the noise grid has no point at 1 MHz"
  quit 1
end
let gain_reading = onoise_spectrum[40]/inoise_spectrum[40]
set gain_value = "$&gain_reading"
setplot noise2
let gain_at_1meg_v = $gain_value
echo "gain_at_1meg = $&gain_at_1meg_v"
if abs(gain_at_1meg_v - 4) gt 0.5
  echo "error: the stage's gain at 1 MHz is not near 4, so the noise is not referred to a working stage"
  quit 1
end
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
