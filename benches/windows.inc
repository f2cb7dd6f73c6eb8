* Window readings
* Shared by the function and phase decks after their transient, which sets
* the vector xor_windows to 1 or 2. Prints the reference and each XOR
* window's integrated voltage and the phase that each XOR window reads.
.control

* Read each window
* Preset each result, because a failed meas keeps its old value.
set windows = ( reference first )
if xor_windows eq 2
  set windows = ( reference first second )
end
let window_faults = 0
let logic_high = v(vdd)[length(time) - 1]/2
let start_read_us = 6.9
foreach window $windows
  let end_read_us = start_read_us + 16.8
  let start_read = 1e-6*start_read_us
  let end_read = 1e-6*end_read_us
  set measured = ( done_before done_after vint_start vint_end )
  foreach name $measured
    let $name = 1e99
  end
  meas tran done_before find v(done) at=$&start_read
  meas tran done_after find v(done) at=$&end_read
  meas tran vint_start find v(vint) at=$&start_read
  meas tran vint_end find v(vint) at=$&end_read
  foreach name $measured
    if $name ge 1e98
      echo "error: $name of the $window window could not be measured"
      quit 1
    end
  end

  * Count a window that was open before its start or never closed
  if done_before gt logic_high
    let window_faults = window_faults + 1
  end
  if done_after lt logic_high
    let window_faults = window_faults + 1
  end
  let v_$window = vint_end - vint_start
  echo "$window window: vint $&vint_start V at $&start_read_us us, $&vint_end V at $&end_read_us us"
  let start_read_us = start_read_us + 18
end
echo "window_faults = $&window_faults"
if window_faults ne 0
  echo "error: a window did not open and close as sequenced"
  quit 1
end

* Phase of each XOR window
let vref = v_reference
let phase_first_deg = 90*v_first/vref
echo "vref_v = $&vref"
echo "vxor_v = $&v_first"
echo "phase_first_deg = $&phase_first_deg"
if xor_windows eq 2
  let phase_second_deg = 90*v_second/vref
  echo "phase_second_deg = $&phase_second_deg"
end

* Show the corner's bias
let nbias_corner_v = 1e99
meas tran nbias_corner_v find v(xdut.nbias) at=6u
if nbias_corner_v ge 1e98
  echo "error: nbias_corner_v could not be measured"
  quit 1
end
echo "nbias_corner_v = $&nbias_corner_v"
.endc
