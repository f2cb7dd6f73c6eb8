Back end phase from XOR and reference windows
.include $ROOT/benches/sequencer_rtl.inc

* Supply ramp, one ammeter per block, bias current
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vsupplyxor vdd vdd_xor 0
vsupplysequencer vdd vdd_sequencer 0
vsupplyintegrator vdd vdd_integrator 0
ibias vdd ibias pwl(0 0 1u 10u)
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Comparator outputs at 1 MHz, u lagging s by 19.4 deg first
* Ideal 100 ps edges drive 1 kohm into a kit inverter for each line, so
* every line has a gate's own edge and drive. clean is a copy of s.
.param period=1u lag={19.4/360*1u} start=0.25u edge=100p
.csparam supply_level={vdd}
.csparam period_length={period}
.csparam start_time={start}
.csparam edge_time={edge}
* Delay the complementary sources by 1 ps, because two sources that break
* at the same instant stop ngspice with a too small timestep at ss_cold.
vsourcesb sourcesb 0 pulse(0 {vdd} {start+1p} {edge} {edge} {period/2-edge} {period})
vsources sources 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
vsourceub sourceub 0 pulse(0 {vdd} {start+lag+1p} {edge} {edge} {period/2-edge} {period})
vsourceu sourceu 0 pulse({vdd} 0 {start+lag} {edge} {edge} {period/2-edge} {period})
rdrives sourcesb drives 1k
rdrivesb sources drivesb 1k
rdriveu sourceub driveu 1k
rdriveub sourceu driveub 1k
rdriveclean sourcesb driveclean 1k
xdrivers s drives vdd vss sg13g2_inv_2
xdriversb sb drivesb vdd vss sg13g2_inv_2
xdriveru u driveu vdd vss sg13g2_inv_2
xdriverub ub driveub vdd vss sg13g2_inv_2
xdriverclean clean driveclean vdd vss sg13g2_inv_2

* Control, XOR window after the first reset, reference after the second
* rst falls 0.25 us before a clean edge; sel changes during the second reset.
* The windows read differences, so the reset need not settle fully.
vcontrolrst controlrst 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0 20.2u 0 20.2001u {vdd} 22u {vdd} 22.0001u 0)
vcontrolsel controlsel 0 pwl(0 0 21u 0 21.0001u {vdd})
rrst controlrst rst 1k
rsel controlsel sel 1k
crst rst 0 5f
csel sel 0 5f

* Range code 20 for 1 MHz
vhigh high 0 pwl(0 0 1u {vdd})
rr4 high r4 1k
rr3 r3 vss 1k
rr2 high r2 1k
rr1 r1 vss 1k
rr0 r0 vss 1k

* Back end
xxor s sb u ub x xb vdd_xor vss xor_pair
xsequencer clean s x rst sel gated gatedb done vdd_sequencer vss sequencer
xintegrator gated gatedb rst r4 r3 r2 r1 r0 vint nbias pbias vdd_integrator vss integrator

* Balance the loads, u gets a copy of the select input that s drives and xb
* a copy of the one that x drives
xloadu loadu u u sel vdd vss sg13g2_mux2_1
xloadxb loadxb xb xb sel vdd vss sg13g2_mux2_1

* Use gear at reltol 1e-4, because trapezoidal integration stops with a
* too small timestep at ss_cold and gear at reltol 1e-3 shifts the phase
* by 0.04 deg.
.option method=gear reltol=1e-4
.save v(vdd) v(vint) v(done) v(gated) v(gatedb) v(x) v(s) v(u) v(clean)
+ i(vsupplyxor) i(vsupplysequencer) i(vsupplyintegrator)
.control
set num_threads=1
* Keep trtol at 7, because the sequencer's XSPICE bridges would lower it to 1
* and multiply the time points.
set xtrtol=7

* First run, both windows at 19.4 deg
tran 10n 39.1u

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
rusage all
quit 0
.endc
.end
