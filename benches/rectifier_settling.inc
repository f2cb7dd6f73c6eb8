* Rectifier settling readings
* Shared by the rectifier settling bench and its test after their transient.
* Reads the mean of v(out_p) - v(out_n) over the function deck's window 2 and
* over a settled window 16 periods long, 54 us later, and prints the
* difference in percent of the settled mean. The deck gives the drive's peak
* differential amplitude in V as the vector amplitude (.csparam), and the
* settled mean must lie within 2% of the full-wave mean 2 amplitude/pi.
* meas keeps seven digits, so the figure resolves about 0.00002%.
.control

* Transient end
* Refuse a transient that stopped before the settled window ends, because meas
* avg then averages up to the last point, or returns 0, and does not fail.
let end_us = 1e6*time[length(time) - 1]
if end_us lt 95
  echo "error: the transient ended at $&end_us us, before 95 us"
  quit 1
end

* Window means
* Preset each result, because a failed meas keeps its old value.
let rectified = v(out_p) - v(out_n)
let window_mean = 1e99
let settled_mean = 1e99
meas tran window_mean avg rectified from=25u to=41u
meas tran settled_mean avg rectified from=79u to=95u
if window_mean ge 1e98
  echo "error: window_mean could not be measured"
  quit 1
end
if settled_mean ge 1e98
  echo "error: settled_mean could not be measured"
  quit 1
end
let window_mean_mv = 1e3*window_mean
let settled_mean_mv = 1e3*settled_mean
echo "window_mean_mv = $&window_mean_mv"
echo "settled_mean_mv = $&settled_mean_mv"

* Known answer
* Refuse a run whose settled mean is not the full-wave mean of its drive, so a
* swapped control, a lost half wave or a missing drive fails. The preset also
* refuses a deck that gives no amplitude.
let conversion_pct = 1e99
let full_wave_mv = 1e3*2*amplitude/pi
let conversion_pct = 100*(settled_mean_mv - full_wave_mv)/full_wave_mv
if abs(conversion_pct) gt 2
  echo "error: the settled mean is not the drive's full-wave mean"
  quit 1
end
echo "full_wave_mv = $&full_wave_mv"
echo "conversion_pct = $&conversion_pct"

* Settling in window 2
let rectifier_settling_pct = 100*abs(window_mean - settled_mean)/settled_mean
echo "rectifier_settling_pct = $&rectifier_settling_pct"
.endc
