* Six-step trim search
* Included by the phase and function decks after the harness. The search is a
* transient at 27 C and 1.2 V in trim mode (inputs tied, rst high, excitation
* off), because an op of the whole circuit can fail and silently fall back to
* a transient op that leaves the comparators reading low. The harness holds
* code 63 until 5.3 us, while the coupling networks' common mode settles
* through their 100 kohm ties, and the first read of code 32 follows at 6 us.
* Each later step applies a code, waits 0.5 us and reads cmp_u and cmp_s. The
* codes stay on the trim pins for the deck's own transient, which starts again
* from a supply ramp at the corner's temperature and supply.
.control

* Keep trtol at 7
* ngspice drops trtol to 1 whenever an XSPICE device is present, which the
* co-simulated sequencer is, and that multiplies the time points.
set xtrtol=7

* Keep the corner's conditions
let supply_wave = @vsupply[pwl]
let corner_supply = supply_wave[3]
set corner_temp = $temp

* Move to the trim condition
option temp=27
alter @vsupply[pwl] = [ 0 0 1u 1.2 ]
alter vtrim_mode dc = 1

* Search both channels at once
* A step keeps its bit only while the comparator still reads low, because a
* higher code pulls it high. The search ends on the low side of zero and the
* half-step cell centres it in operation.
let code_u = 0
let code_s = 0
let bit = 32
let try_u = 32
let try_s = 32
alter vtrim_u5 dc = 1
alter vtrim_s5 dc = 1
save v(cmp_u) v(cmp_s) v(xdut.nbias)
stop when time = 6u
stop when time = 6.5u
stop when time = 7u
stop when time = 7.5u
stop when time = 8u
* Limit the step to 5 ns. At 10 ns, the offset bench's limit, one mismatch
* sample at ff_hot stopped with a too small timestep as the unknown
* comparator's output stage switched after a search step (the note Search
* stopped at a comparator's decision).
tran 50n 8.5u 0 5n
let read_due_us = 6
repeat 6
  let last = length(time) - 1

  * Fail unless the transient reached this step's read point
  let read_us = 1e6*time[last]
  if abs(read_us - read_due_us) gt 0.001
    echo "error: the search transient reached $&read_us us, not its read point at $&read_due_us us"
    quit 1
  end
  let read_due_us = read_due_us + 0.5
  let sign_u = v(cmp_u)[last]
  let sign_s = v(cmp_s)[last]
  if sign_u lt 0.6
    let code_u = try_u
  end
  if sign_s lt 0.6
    let code_s = try_s
  end
  echo "search step $&bit at $&read_us us: cmp_u $&sign_u V, cmp_s $&sign_s V, codes $&code_u $&code_s"
  let bit = floor(bit/2)

  * Apply the next trial, or the held codes after the last step
  let try_u = code_u + bit
  let try_s = code_s + bit
  let rest_u = try_u
  let rest_s = try_s
  let weight = 32
  foreach k 5 4 3 2 1 0
    let level_u = floor(rest_u/weight)
    let level_s = floor(rest_s/weight)
    let rest_u = rest_u - weight*level_u
    let rest_s = rest_s - weight*level_s
    alter vtrim_u$k dc = $&level_u
    alter vtrim_s$k dc = $&level_s
    let weight = weight/2
  end
  if bit ge 1
    resume
  end
end
delete all
echo "code_u = $&code_u"
echo "code_s = $&code_s"

* Show the temperature change
let nbias_trim_v = v(xdut.nbias)[last]
echo "nbias_trim_v = $&nbias_trim_v"

* Return to the corner
option temp=$corner_temp
alter @vsupply[pwl] = [ 0 0 1u $&corner_supply ]
alter vtrim_mode dc = 0
.endc
