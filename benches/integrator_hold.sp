Integrator hold leakage

* Supply ramp and bias current
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ibias vdd ibias pwl(0 0 1u 10u)
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Range code 1, reset low, steered to the dummy
* Logic levels drive the pins through 1 kohm.
vhigh high 0 pwl(0 0 1u {vdd})
rr0 high r0 1k
rin_n high in_n 1k
rr1 r1 vss 1k
rr2 r2 vss 1k
rr3 r3 vss 1k
rr4 r4 vss 1k
rrst rst vss 1k
rin_p in_p vss 1k

* Hold the integral at 0.5 V and measure what the source must supply
* Reach the inner node by its flattened name. 0.5 V lies above the top of the
* used range at every corner (0.47 V at ff_hot), and the follower's input
* current counts as leakage.
vhold xintegrator.integral 0 0.5
xintegrator in_p in_n rst r4 r3 r2 r1 r0 vint nbias pbias vdd vss integrator
cwiring vint vss 2p

.option method=gear reltol=1e-4
.save i(vhold) v(vint) v(xintegrator.integral) v(nbias) v(pbias)
.control
set num_threads=1
tran 100n 200u 0 2u

* Preset each reading, because a failed meas keeps its old value
let hold_late = 1e99
let hold_early = 1e99

* Average the hold current over the last 50 us, after the floating
* steering drain has settled
meas tran hold_late avg i(vhold) from=150u to=200u
meas tran hold_early avg i(vhold) from=100u to=150u
if (hold_late ge 1e98) | (hold_early ge 1e98)
  echo error: the hold current could not be measured
  quit 1
end
let leakage = abs(hold_late)*1e12
let drift = abs(hold_late-hold_early)*1e12
echo hold current $&hold_late A, drift between the last two 50 us spans $&drift pA
if (leakage gt 1e6) | (drift gt 0.2*leakage + 1)
  echo hold current out of range or not settled
  quit 1
end
echo leakage_pa = $&leakage
quit 0
.endc
.end
