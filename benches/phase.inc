* Phase deck body
* Shared by phase_equal and phase_small, which set unknown_amplitude. The sense
* channel takes the 100 uA excitation through its 400 ohm resistor, and the
* unknown channel a sine that lags it by 1.0 deg in window 2 and by 19.4 deg
* in window 3. Window 1 is the shared reference.
.include $ROOT/circuits/comparator_pair.spice
.include $ROOT/circuits/wold_phase.spice
.param range_code=20
.include $ROOT/benches/harness.inc
.include $ROOT/benches/trim_search.inc

* Sense excitation
bexcitation vcm_return sense_p i = (1 - v(trim_mode))*100u*sin(2*pi*1e6*time)
rsense_return sense_n vcm_return 1m

* Unknown source through 2 x 100 ohm
* Step the lag during the reset before window 3.
.param lag_first=1.0 lag_second=19.4
bunknown_p unknown_p 0 v = v(vcm_return) + (1 - v(trim_mode))*0.5*unknown_amplitude*sin(2*pi*1e6*time - pi/180*(time < 43.1u ? lag_first : lag_second))
bunknown_n unknown_n 0 v = v(vcm_return) - (1 - v(trim_mode))*0.5*unknown_amplitude*sin(2*pi*1e6*time - pi/180*(time < 43.1u ? lag_first : lag_second))
rsource_p unknown_p zin_p 100
rsource_n unknown_n zin_n 100

* Sequence
vrst rst_level 0 pwl(0 1 6.25u 1 6.251u 0 24u 0 24.001u 1 25.25u 1 25.251u 0 43u 0 43.001u 1 44.25u 1 44.251u 0)
vsel sel_level 0 pwl(0 1 24.1u 1 24.101u 0)

* Set chgtol below the kit flops' internal charge swings of about 1 fC,
* because at the default of 10 fC their latches can flip inside one time step.
.option method=gear reltol=1e-4 chgtol=1e-15
.control
set num_threads=1
save v(vint) v(done) vsupply#branch v(vdd) v(xdut.nbias)
tran 5n 62u
let supply_power = -v(vdd)*vsupply#branch

* Measurements
* Preset each result, because a failed meas keeps its old value.
set measured = ( done_before_reference done_after_reference done_before_first done_after_first done_before_second done_after_second vint_reference_start vint_reference_end vint_first_start vint_first_end vint_second_start vint_second_end power_w nbias_corner_v )
foreach name $measured
  let $name = 1e99
end
meas tran done_before_reference find v(done) at=6.5u
meas tran done_after_reference find v(done) at=23.5u
meas tran done_before_first find v(done) at=25.5u
meas tran done_after_first find v(done) at=42.5u
meas tran done_before_second find v(done) at=44.5u
meas tran done_after_second find v(done) at=61.5u
meas tran vint_reference_start find v(vint) at=6.5u
meas tran vint_reference_end find v(vint) at=23.5u
meas tran vint_first_start find v(vint) at=25.5u
meas tran vint_first_end find v(vint) at=42.5u
meas tran vint_second_start find v(vint) at=44.5u
meas tran vint_second_end find v(vint) at=61.5u
meas tran power_w avg supply_power from=7u to=61u
meas tran nbias_corner_v find v(xdut.nbias) at=5u
foreach name $measured
  if $name ge 1e98
    echo "error: $name could not be measured"
    quit 1
  end
end
echo "nbias_corner_v = $&nbias_corner_v"

* Window checks
* Preset the count to a fault, because an expression that can't be evaluated
* leaves it unchanged.
let window_faults = 1
let logic_high = v(vdd)[length(time) - 1]/2
let window_faults = (done_before_reference gt logic_high) + (done_after_reference lt logic_high) + (done_before_first gt logic_high) + (done_after_first lt logic_high) + (done_before_second gt logic_high) + (done_after_second lt logic_high)
echo "window_faults = $&window_faults"
if window_faults ne 0
  echo "error: a window did not open and close as sequenced"
  quit 1
end

* Phase
let vref = vint_reference_end - vint_reference_start
let phase_first_deg = 90*(vint_first_end - vint_first_start)/vref
let phase_second_deg = 90*(vint_second_end - vint_second_start)/vref
echo "vref_v = $&vref"
echo "phase_first_deg = $&phase_first_deg"
echo "phase_second_deg = $&phase_second_deg"

* Errors
let error_first_deg = abs(phase_first_deg - 1.0)
let error_second_deg = abs(phase_second_deg - 19.4)
echo "error_deg = $&error_first_deg"
echo "error_deg = $&error_second_deg"

* Supply power over the windows
let power_mw = 1e3*power_w
echo "power_mw = $&power_mw"
rusage all
.endc
