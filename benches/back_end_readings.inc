* Back-end readings
* Included by the back-end bench after its first transient, which runs both
* windows at a 19.4 deg lag. Reads the reference window, then reruns the XOR
* window at each narrower lag by moving the u and ub sources, and prints the
* phase and its error at each lag. The deck gives the sources vsourceu and
* vsourceub and the parameters supply_level, period_length, start_time and
* edge_time through .csparam.
.control

* Preset every reading, so a measure that fails leaves a value the checks refuse
set readings = ( xor_start xor_end xor_done reference_start reference_end reference_done supply )
foreach name $readings
  let $name = -1
end
let reference_open = 2
let xor_open = 2

* Read the reset level just after each reset and the output after done
meas tran xor_start find v(vint) at=3.2u
meas tran xor_end find v(vint) at=20u
meas tran xor_done find v(done) at=20u
meas tran reference_start find v(vint) at=22.2u
meas tran reference_end find v(vint) at=39u
meas tran reference_done find v(done) at=39u
meas tran reference_open find v(done) at=22.2u
meas tran xor_open find v(done) at=3.2u
meas tran supply find v(vdd) at=2u

* Supply power in the XOR window, 4 to 18 us
meas tran current_xor avg i(vsupplyxor) from=4u to=18u
meas tran current_sequencer avg i(vsupplysequencer) from=4u to=18u
meas tran current_integrator avg i(vsupplyintegrator) from=4u to=18u

foreach name $readings
  if $name lt 0
    echo "error: $name could not be read, the transient did not reach the end"
    quit 1
  end
end
let vref = reference_end - reference_start
echo reset levels $&xor_start V and $&reference_start V

* Refuse a run whose windows did not open, close or integrate
let limit = 0.5*supply
if (xor_done lt limit) | (reference_done lt limit) | (xor_open gt limit) | (reference_open gt limit)
  echo "error: a window did not close, or done was high before it opened"
  quit 1
end
if (vref lt 0.1) | (vref gt 0.8)
  echo "error: the reference window's output is out of range"
  quit 1
end
echo "vref_v = $&vref"

let power_xor = current_xor*supply*1e6
let power_sequencer = current_sequencer*supply*1e6
let power_integrator = current_integrator*supply*1e6
echo "power_xor_uw = $&power_xor"
echo "power_sequencer_uw = $&power_sequencer"
echo "power_integrator_uw = $&power_integrator"

* Phase at each lag
* Run the XOR window alone for the narrower lags, with the first run's
* reference window, because the reference integrates s and no lag enters it.
* Carry values from one run to the next as variables, because each tran
* makes a new plot and the vectors of the last one are out of reach.
set reference_value = $&vref
set limit_value = $&limit
set supply_value = $&supply_level
set period_value = $&period_length
set start_value = $&start_time
set edge_value = $&edge_time
set lags = ( 19.4 3.0 1.0 0.5 )
set labels = ( lag19p4 lag3p0 lag1p0 lag0p5 )
set suffix = _deg
set voltage_suffix = _v
set run = 0
foreach lag $lags
  if $run gt 0
    let delay = $start_value + $lag/360*$period_value
    let delay_complement = delay + 1e-12
    let width = $period_value/2 - $edge_value
    alter @vsourceu[pulse] = [ $supply_value 0 $&delay $edge_value $edge_value $&width $period_value ]
    alter @vsourceub[pulse] = [ 0 $supply_value $&delay_complement $edge_value $edge_value $&width $period_value ]
    tran 10n 20.1u
    let xor_start = -1
    let xor_end = -1
    let xor_done = -1
    let xor_open = 2
    meas tran xor_start find v(vint) at=3.2u
    meas tran xor_end find v(vint) at=20u
    meas tran xor_done find v(done) at=20u
    meas tran xor_open find v(done) at=3.2u
    if (xor_start lt 0) | (xor_end lt 0) | (xor_done lt $limit_value) | (xor_open gt $limit_value)
      echo "error: the XOR window at $lag deg did not run, open or close"
      quit 1
    end
  end
  let vxor = xor_end - xor_start
  if vxor le 0
    echo "error: the XOR window at $lag deg did not integrate"
    quit 1
  end
  let phase = 90*vxor/$reference_value
  let error_signed = phase - $lag
  let error = abs(error_signed)

  * Take the label by position, since ngspice counts a list from 1
  let index = $run + 1
  set run = $&index
  set label = $labels[$run]
  echo "vxor_$label$voltage_suffix = $&vxor"
  echo "phase_$label$suffix = $&phase"
  echo "error_signed_$label$suffix = $&error_signed"
  echo "error_$label$suffix = $&error"
end
.endc
