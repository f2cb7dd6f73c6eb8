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

* Sequence
* Window 1 takes the reference (sel high) from 8 to 24 us, window 2 the XOR
* pulses from 26 to 42 us. Each opens at the first rising sense crossing after
* rst falls. Read vint at each window's start, with the reader connected while
* rst is still high, and 0.6 us after its end.
vrst rst_level 0 pwl(0 1 7.25u 1 7.251u 0 24.8u 0 24.801u 1 25.8u 1 25.801u 0)
vsel sel_level 0 pwl(0 1 24.85u 1 24.851u 0)
vread read_level 0 pwl(0 0 6.6u 0 6.601u 1 7.9u 1 7.901u 0 24.1u 0 24.101u 1 24.7u 1 24.701u 0
+ 25.4u 0 25.401u 1 25.9u 1 25.901u 0 42.1u 0 42.101u 1 42.7u 1 42.701u 0)

* Set chgtol below the kit flops' internal charge swings of about 1 fC,
* because at the default of 10 fC their latches can flip inside one time step.
.option method=gear reltol=1e-4 chgtol=1e-15
.control
set num_threads=1
save v(vint) v(mag_p) v(mag_n) v(done) v(xdut.nbias) v(vdd)
* Limit the step to 2 ns, because a comparator crossing taken in 5 ns steps
* stopped the transient (see the note on the transient stops).
tran 5n 42.75u 0 2n
let magnitude_difference = v(mag_p) - v(mag_n)

* Measurements
* Preset each result, because a failed meas keeps its old value.
set measured = ( done_before_reference done_after_reference done_before_xor done_after_xor vint_reference_start vint_reference_end vint_xor_start vint_xor_end vdc nbias_corner_v )
foreach name $measured
  let $name = 1e99
end
meas tran done_before_reference find v(done) at=7.9u
meas tran done_after_reference find v(done) at=24.7u
meas tran done_before_xor find v(done) at=25.9u
meas tran done_after_xor find v(done) at=42.7u
meas tran vint_reference_start find v(vint) at=7.9u
meas tran vint_reference_end find v(vint) at=24.7u
meas tran vint_xor_start find v(vint) at=25.9u
meas tran vint_xor_end find v(vint) at=42.7u
meas tran vdc avg magnitude_difference from=26u to=42u
meas tran nbias_corner_v find v(xdut.nbias) at=7u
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
let window_faults = (done_before_reference gt logic_high) + (done_after_reference lt logic_high) + (done_before_xor gt logic_high) + (done_after_xor lt logic_high)
echo "window_faults = $&window_faults"
if window_faults ne 0
  echo "error: a window did not open and close as sequenced"
  quit 1
end

* Phase
let vref = vint_reference_end - vint_reference_start
let vxor = vint_xor_end - vint_xor_start
let phase_deg = 90*vxor/vref
echo "vref_v = $&vref"
echo "vxor_v = $&vxor"
echo "phase_deg = $&phase_deg"

* Magnitude over window 2's whole periods
let magnitude_ohm = pi*vdc/(2*4*100e-6)
echo "vdc_v = $&vdc"
echo "magnitude_ohm = $&magnitude_ohm"

* Reference load
let omega = 2*pi*1e6
let zcap = 1/j(omega*45e-9)
let zload = 200 + 5e3*zcap/(5e3 + zcap)
let load_phase_deg = -180/pi*ph(zload)
let load_magnitude_ohm = mag(zload)
echo "load_phase_deg = $&load_phase_deg"
echo "load_magnitude_ohm = $&load_magnitude_ohm"

* Errors
let phase_error_deg = abs(phase_deg - load_phase_deg)
let magnitude_error_pct = abs(100*(magnitude_ohm - load_magnitude_ohm)/load_magnitude_ohm)
echo "phase_error_deg = $&phase_error_deg"
echo "magnitude_error_pct = $&magnitude_error_pct"
rusage all
.endc
.end
