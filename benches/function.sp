Function: whole circuit on the reference load through electrodes at 1 MHz
.include $ROOT/circuits/comparator_pair.spice
.include $ROOT/circuits/wold_phase.spice
.param range_code=20
.include $ROOT/benches/harness.inc
.include $ROOT/benches/trim_search.inc

* Excitation
* Drive 100 uA peak into sense_p, through the sense resistor and the load, back to vcm.
bexcitation vcm_return sense_p i = (1 - v(test_level))*100u*sin(2*pi*1e6*time)
rload_top sense_n load_top 1m
rload_series load_top load_mid 200
rload_shunt load_mid vcm_return 5k
cload_shunt load_mid vcm_return 45n

* Sensing electrodes
relectrode_p_series load_top electrode_p 500
relectrode_p_leak electrode_p zin_p 100k
celectrode_p electrode_p zin_p 10n
relectrode_n_series vcm_return electrode_n 500
relectrode_n_leak electrode_n zin_n 100k
celectrode_n electrode_n zin_n 10n

* Sequence, the reference and one XOR window
.include $ROOT/benches/sequence.inc

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vint) v(mag_p) v(mag_n) v(done) v(xdut.nbias) v(vdd)
* Limit the step to 2 ns, because a comparator crossing taken in 5 ns steps
* stopped the transient (see the note on the transient stops).
tran 5n 41.75u 0 2n
let xor_windows = 1
.endc
.include $ROOT/benches/windows.inc
.control

* Magnitude over window 2's whole periods
let magnitude_difference = v(mag_p) - v(mag_n)
let vdc = 1e99
meas tran vdc avg magnitude_difference from=25u to=41u
if vdc ge 1e98
  echo "error: vdc could not be measured"
  quit 1
end
let magnitude_ohm = pi*vdc/(2*4*100e-6)
echo "vdc_v = $&vdc"
echo "magnitude_ohm = $&magnitude_ohm"
echo "phase_deg = $&phase_first_deg"

* Reference load
let omega = 2*pi*1e6
let zcap = 1/j(omega*45e-9)
let zload = 200 + 5e3*zcap/(5e3 + zcap)
let load_phase_deg = -180/pi*ph(zload)
let load_magnitude_ohm = mag(zload)
echo "load_phase_deg = $&load_phase_deg"
echo "load_magnitude_ohm = $&load_magnitude_ohm"

* Errors
let phase_error_deg = abs(phase_first_deg - load_phase_deg)
let magnitude_error_pct = abs(100*(magnitude_ohm - load_magnitude_ohm)/load_magnitude_ohm)
echo "phase_error_deg = $&phase_error_deg"
echo "magnitude_error_pct = $&magnitude_error_pct"
rusage all
.endc
.end
