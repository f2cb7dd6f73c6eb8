Integrator follower error

* Supply ramp and bias current
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ibias vdd ibias pwl(0 0 1u 10u)
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Range code 1
* Logic levels drive the pins through 1 kohm.
vhigh high 0 pwl(0 0 1u {vdd})
rr0 high r0 1k
rr1 r1 vss 1k
rr2 r2 vss 1k
rr3 r3 vss 1k
rr4 r4 vss 1k

* Sequence
* Ramp the integral at code 1 from the reset level to the 19.4 deg point
* (19.4/90 of the 160 us window) and on to the top of the used range, where
* code 1 gives the largest Vref. Then reset it with a 1 us rst.
.param edge=2n
vrst rst_level 0 pwl(0 1 10u 1 {10u+edge} 0 178u 0 {178u+edge} 1 179u 1 {179u+edge} 0)
vsteer steer_level 0 pwl(0 0 13u 0 {13u+edge} 1 47.489u 1 {47.489u+edge} 0 50u 0 {50u+edge} 1 175.511u 1 {175.511u+edge} 0)
brst rst_drive 0 v = v(rst_level)*v(high)
bin_n in_n_drive 0 v = (1 - v(steer_level))*v(high)
bin_p in_p_drive 0 v = v(steer_level)*v(high)
rrst rst_drive rst 1k
rin_n in_n_drive in_n 1k
rin_p in_p_drive in_p 1k

* Integrator and pin wiring
vsupplyintegrator vdd vdd_integrator 0
xintegrator in_p in_n rst r4 r3 r2 r1 r0 vint nbias pbias vdd_integrator vss integrator
cwiring vint vss 1p

* Reader, the pin's largest load
* A 1 pF sampling capacitor connects 2 us before each read, beside 1 pF of
* wiring. Charge it to 0.5 V before the bottom and middle reads and to
* 0.15 V before the top read, outside every corner's used range, and let it
* carry the top reading into the read after the reset.
vearlier earlier 0 pwl(0 0.5 49.6u 0.5 49.7u 0.15)
vcharge charge_level 0 pwl(0 1 9.9u 1 9.95u 0 12.2u 0 12.25u 1 47.4u 1 47.45u 0 49.7u 0 49.75u 1 175.4u 1 175.45u 0)
vconnect connect_level 0 pwl(0 0 10u 0 10.001u 1 12u 1 12.05u 0 47.5u 0 47.501u 1 49.5u 1 49.55u 0 175.6u 0 175.601u 1 177.6u 1 177.65u 0 179u 0 179.001u 1)
.model readswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12
scharge earlier sample charge_level 0 readswitch
sconnect vint sample connect_level 0 readswitch
csample sample vss 1p

.option method=gear reltol=1e-4
.save i(vsupplyintegrator) v(vdd) v(vint) v(sample) v(xintegrator.integral) v(xintegrator.level) v(rst)
.control
set num_threads=1
tran 20n 182u 0 20n

* Preset every reading, so a measure that fails leaves a value the checks refuse
set measured = ( pin_bottom integral_bottom pin_middle integral_middle pin_top integral_top level_held integral_reset_end integral_after_reset pin_after_reset settle_bottom settle_top supply current_held current_reset )
foreach name $measured
  let $name = 1e99
end

* Readings 2 us after the reader connects
meas tran pin_bottom find v(vint) at=12u
meas tran integral_bottom find v(xintegrator.integral) at=12u
meas tran pin_middle find v(vint) at=49.5u
meas tran integral_middle find v(xintegrator.integral) at=49.5u
meas tran pin_top find v(vint) at=177.6u
meas tran integral_top find v(xintegrator.integral) at=177.6u
meas tran supply find v(vdd) at=5u

* Supply current, integrating and during rst
meas tran current_held avg i(vsupplyintegrator) from=60u to=170u
meas tran current_reset avg i(vsupplyintegrator) from=178.1u to=178.9u

* Reset at the end of the 1 us rst, and the read after it
meas tran level_held find v(xintegrator.level) at=178.99u
meas tran integral_reset_end find v(xintegrator.integral) at=178.99u
meas tran integral_after_reset find v(xintegrator.integral) at=181u
meas tran pin_after_reset find v(vint) at=181u

* Settling to 0.1 mV after the reader connects, sinking at the bottom and
* sourcing at the top
let bottom_distance = abs(v(vint) - pin_bottom)
let top_distance = abs(v(vint) - pin_top)
meas tran settle_bottom when bottom_distance=1e-4 fall=last from=10.01u to=12u
meas tran settle_top when top_distance=1e-4 fall=last from=175.61u to=177.6u
foreach name $measured
  if $name ge 1e98
    echo "error: $name could not be measured"
    quit 1
  end
end

* Refuse a run whose integral did not ramp
if (supply lt 1) | (integral_top - integral_bottom lt 0.1) | (integral_middle le integral_bottom)
  echo "error: the integral did not ramp"
  quit 1
end

* Used range and errors
let vref = integral_top - integral_bottom
let error_bottom_mv = 1e3*(pin_bottom - integral_bottom)
let error_middle_mv = 1e3*(pin_middle - integral_middle)
let error_top_mv = 1e3*(pin_top - integral_top)
let phase_integral = 90*(integral_middle - integral_bottom)/vref
let phase_pin = 90*(pin_middle - pin_bottom)/(pin_top - pin_bottom)
let follower_error = abs(phase_pin - phase_integral)
let settle_bottom_ns = 1e9*(settle_bottom - 10u)
let settle_top_ns = 1e9*(settle_top - 175.6u)
let reset_residual_mv = 1e3*(integral_reset_end - level_held)
let reset_step_mv = 1e3*(integral_after_reset - integral_reset_end)
let error_after_reset_mv = 1e3*(pin_after_reset - integral_after_reset)
let power_uw = 1e6*supply*current_held
let reset_power_uw = 1e6*supply*current_reset
echo "power_uw = $&power_uw"
echo "reset_power_uw = $&reset_power_uw"
echo "vint_bottom_v = $&integral_bottom"
echo "vint_top_v = $&integral_top"
echo "vref_v = $&vref"
echo "phase_integral_deg = $&phase_integral"
echo "error_bottom_mv = $&error_bottom_mv"
echo "error_middle_mv = $&error_middle_mv"
echo "error_top_mv = $&error_top_mv"
echo "follower_error_deg = $&follower_error"
echo "settle_bottom_ns = $&settle_bottom_ns"
echo "settle_top_ns = $&settle_top_ns"
echo "reset_residual_mv = $&reset_residual_mv"
echo "reset_step_mv = $&reset_step_mv"
echo "error_after_reset_mv = $&error_after_reset_mv"
rusage all
quit 0
.endc
.end
