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
bunknown_p unknown_p 0 v = v(vcm_return) + (1 - v(test_level))*0.5*unknown_amplitude*sin(2*pi*1e6*time - pi/180*(time < 43u ? lag_first : lag_second))
bunknown_n unknown_n 0 v = v(vcm_return) - (1 - v(test_level))*0.5*unknown_amplitude*sin(2*pi*1e6*time - pi/180*(time < 43u ? lag_first : lag_second))
rsource_p unknown_p zin_p 100
rsource_n unknown_n zin_n 100

* Sequence
* Windows open at 8, 26 and 44 us, each at the first rising sense crossing
* after rst falls, and last 16 us. Read vint at each window's start, with the
* reader connected while rst is still high, and 0.6 us after its end.
vrst rst_level 0 pwl(0 1 7.25u 1 7.251u 0 24.8u 0 24.801u 1 25.8u 1 25.801u 0 42.8u 0 42.801u 1 43.8u 1 43.801u 0)
vsel sel_level 0 pwl(0 1 24.85u 1 24.851u 0)
vread read_level 0 pwl(0 0 6.6u 0 6.601u 1 7.9u 1 7.901u 0 24.1u 0 24.101u 1 24.7u 1 24.701u 0
+ 25.4u 0 25.401u 1 25.9u 1 25.901u 0 42.1u 0 42.101u 1 42.7u 1 42.701u 0
+ 43.4u 0 43.401u 1 43.9u 1 43.901u 0 60.1u 0 60.101u 1 60.7u 1 60.701u 0)
.csparam xor_windows = xor_windows

* Set chgtol below the kit flops' internal charge swings of about 1 fC,
* because at the default of 10 fC their latches can flip inside one time step.
.option method=gear reltol=1e-4 chgtol=1e-15
.control
set num_threads=1
save v(vint) v(done) vsupply#branch v(vdd) v(xdut.nbias)
* Limit the step to 2 ns, as in the function deck.
if xor_windows eq 2
  tran 5n 60.75u 0 2n
else
  tran 5n 42.75u 0 2n
end
let supply_power = -v(vdd)*vsupply#branch

* Measurements
* Preset each result, because a failed meas keeps its old value.
set measured = ( done_before_reference done_after_reference done_before_first done_after_first vint_reference_start vint_reference_end vint_first_start vint_first_end power_w nbias_corner_v )
if xor_windows eq 2
  set measured = ( $measured done_before_second done_after_second vint_second_start vint_second_end )
end
foreach name $measured
  let $name = 1e99
end
meas tran done_before_reference find v(done) at=7.9u
meas tran done_after_reference find v(done) at=24.7u
meas tran done_before_first find v(done) at=25.9u
meas tran done_after_first find v(done) at=42.7u
meas tran vint_reference_start find v(vint) at=7.9u
meas tran vint_reference_end find v(vint) at=24.7u
meas tran vint_first_start find v(vint) at=25.9u
meas tran vint_first_end find v(vint) at=42.7u
meas tran power_w avg supply_power from=8u to=42u
meas tran nbias_corner_v find v(xdut.nbias) at=7u
if xor_windows eq 2
  meas tran done_before_second find v(done) at=43.9u
  meas tran done_after_second find v(done) at=60.7u
  meas tran vint_second_start find v(vint) at=43.9u
  meas tran vint_second_end find v(vint) at=60.7u
end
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
let window_faults = (done_before_reference gt logic_high) + (done_after_reference lt logic_high) + (done_before_first gt logic_high) + (done_after_first lt logic_high)
if xor_windows eq 2
  let window_faults = window_faults + (done_before_second gt logic_high) + (done_after_second lt logic_high)
end
echo "window_faults = $&window_faults"
if window_faults ne 0
  echo "error: a window did not open and close as sequenced"
  quit 1
end

* Phase and error at each lag
let vref = vint_reference_end - vint_reference_start
let phase_first_deg = 90*(vint_first_end - vint_first_start)/vref
let error_first_deg = abs(phase_first_deg - 1.0)
echo "vref_v = $&vref"
echo "phase_first_deg = $&phase_first_deg"
echo "error_deg = $&error_first_deg"
if xor_windows eq 2
  let phase_second_deg = 90*(vint_second_end - vint_second_start)/vref
  let error_second_deg = abs(phase_second_deg - 19.4)
  echo "phase_second_deg = $&phase_second_deg"
  echo "error_deg = $&error_second_deg"
end

* Supply power over the reference and first windows
let power_mw = 1e3*power_w
echo "power_mw = $&power_mw"
rusage all
.endc
