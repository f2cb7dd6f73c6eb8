* Phase deck body
* Shared by phase_equal and phase_small, which set unknown_amplitude and
* xor_windows. The sense channel takes the 100 uA excitation through its
* 400 ohm resistor, and the unknown channel a sine that lags it by 1.0 deg in
* window 2 and by 19.4 deg in window 3, which only phase_small runs. Window 1
* is the shared reference.
.include $ROOT/circuits/comparator_pair.spice
.include $ROOT/circuits/wold_phase.spice
.param range_code=20
.include $ROOT/benches/harness.inc
.include $ROOT/benches/trim_search.inc

* Sense excitation
bexcitation vcm_return sense_p i = (1 - v(test_level))*100u*sin(2*pi*1e6*time)
rsense_return sense_n vcm_return 1m

* Unknown source through 2 x 100 ohm
* Step the lag during the reset before window 3.
.param lag_first=1.0 lag_second=19.4
bunknown_p unknown_p 0 v = v(vcm_return) + (1 - v(test_level))*0.5*unknown_amplitude*sin(2*pi*1e6*time - pi/180*(time < 42u ? lag_first : lag_second))
bunknown_n unknown_n 0 v = v(vcm_return) - (1 - v(test_level))*0.5*unknown_amplitude*sin(2*pi*1e6*time - pi/180*(time < 42u ? lag_first : lag_second))
rsource_p unknown_p zin_p 100
rsource_n unknown_n zin_n 100

* Sequence
.include $ROOT/benches/sequence.inc
.csparam xor_windows = xor_windows

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vint) v(done) vsupply#branch v(vdd) v(xdut.nbias)
* Limit the step to 2 ns, as in the function deck.
if xor_windows eq 2
  tran 5n 59.75u 0 2n
else
  tran 5n 41.75u 0 2n
end
.endc
.include $ROOT/benches/windows.inc
.control

* Error at each lag
let error_first_deg = abs(phase_first_deg - 1.0)
echo "error_deg = $&error_first_deg"
if xor_windows eq 2
  let error_second_deg = abs(phase_second_deg - 19.4)
  echo "error_deg = $&error_second_deg"
end

* Supply power over the reference and first windows
let supply_power = -v(vdd)*vsupply#branch
let power_w = 1e99
meas tran power_w avg supply_power from=7u to=41u
if power_w ge 1e98
  echo "error: power_w could not be measured"
  quit 1
end
let power_mw = 1e3*power_w
echo "power_mw = $&power_mw"
rusage all
.endc
