Instrumentation stage loop gain

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Inputs at vcm through the source resistance
* The input sources serve the open-loop and noise runs only.
v_in_p source_p vcm dc 0 ac 0
v_in_n source_n vcm dc 0 ac 0
r_source_p source_p in_p 100
r_source_n source_n in_n 100

* Stage split at its outputs
* Include the stage's file by hand, because the deck places its two halves and
* never the ia cell itself.
.include $ROOT/circuits/ia.spice
* Inject in series (v_break) and in shunt (i_break) at each output, for
* Tian's method. The loads stay on the network side of the break.
xamplifier sum_p sum_n amp_p amp_n cm_sense cm_ia nbias pbias vdd vss ia_amplifier
xnetwork in_p in_n out_p out_n sum_p sum_n cm_sense vss ia_network
v_break_p amp_p out_p dc 0 ac 0
v_break_n amp_n out_n dc 0 ac 0
i_break_p vss amp_p dc 0 ac 0
i_break_n vss amp_n dc 0 ac 0

* Real loads, rectifier held straight
* Reach the comparator through the coupling network with test low, and hold
* the trim at full scale (63), so the comparator sits at a rail at the
* operating point, because the network keeps the stage's DC from it.
xcoupling out_p out_n comparator_p comparator_n cm_ia vss vdd vss coupling
xcomparator comparator_p comparator_n compare compare_b clean vdd vdd vdd vdd vdd vdd vss
+ nbias pbias vdd vss comparator
xrectifier out_p out_n vdd vss rectified_p rectified_n vdd vss rectifier

.option method=gear reltol=1e-4 sparse
.control
set num_threads=1
op
let outcm=(v(out_p)+v(out_n))/2
let cmerror=abs(outcm-v(cm_ia))
echo output_cm = $&outcm
if cmerror > 0.1
  echo operating point failed, output CM $&outcm against cm_ia $&v(cm_ia)
  quit 1
end

* Differential loop, voltage then current injection
alter v_break_p acmag=1
alter v_break_n acmag=1
alter @v_break_n[acphase]=180
ac dec 40 1k 10g
let dm_v1=(v(amp_p)-v(amp_n))/2
let dm_i1=(i(v_break_p)-i(v_break_n))/2
alter v_break_p acmag=0
alter v_break_n acmag=0
alter i_break_p acmag=1
alter i_break_n acmag=1
alter @i_break_n[acphase]=180
ac dec 40 1k 10g
let dm_v2=(v(amp_p)-v(amp_n))/2
let dm_i2=(i(v_break_p)-i(v_break_n))/2
* Combine the two runs into Tian's return ratio
let dm_loop=-1/(1-1/(2*(ac1.dm_i1*dm_v2-ac1.dm_v1*dm_i2)+ac1.dm_v1+dm_i2))
let dm_db=db(dm_loop)
let dm_phase=180/pi*cph(dm_loop)
let dm_crossover=-1
meas ac dm_crossover when dm_db=0 fall=1
if dm_crossover < 0
  echo no dm crossover found
  quit 1
end
meas ac dm_phase_at find dm_phase at=dm_crossover
let dm_dc_db=dm_db[0]
let dm_dc_phase=dm_phase[0]

* Refuse a loop that is not negative feedback at low frequency
if abs(dm_dc_phase) > 20
  echo differential loop phase at 1 kHz is $&dm_dc_phase degrees
  quit 1
end
let dm_margin=180+dm_phase_at
echo dm_loop_gain_db = $&dm_dc_db
echo dm_crossover_hz = $&dm_crossover
echo dm_phase_margin_deg = $&dm_margin

* Common-mode loop, voltage then current injection
alter i_break_p acmag=0
alter i_break_n acmag=0
alter v_break_p acmag=1
alter v_break_n acmag=1
alter @v_break_n[acphase]=0
ac dec 40 1k 10g
let cm_v1=(v(amp_p)+v(amp_n))/2
let cm_i1=(i(v_break_p)+i(v_break_n))/2
alter v_break_p acmag=0
alter v_break_n acmag=0
alter i_break_p acmag=1
alter i_break_n acmag=1
alter @i_break_n[acphase]=0
ac dec 40 1k 10g
let cm_v2=(v(amp_p)+v(amp_n))/2
let cm_i2=(i(v_break_p)+i(v_break_n))/2
let cm_loop=-1/(1-1/(2*(ac3.cm_i1*cm_v2-ac3.cm_v1*cm_i2)+ac3.cm_v1+cm_i2))
let cm_db=db(cm_loop)
let cm_phase=180/pi*cph(cm_loop)
let cm_crossover=-1
meas ac cm_crossover when cm_db=0 fall=1
if cm_crossover < 0
  echo no cm crossover found
  quit 1
end
meas ac cm_phase_at find cm_phase at=cm_crossover
let cm_dc_db=cm_db[0]
let cm_dc_phase=cm_phase[0]

* Refuse a loop that is not negative feedback at low frequency
if abs(cm_dc_phase) > 20
  echo common-mode loop phase at 1 kHz is $&cm_dc_phase degrees
  quit 1
end
let cm_margin=180+cm_phase_at
echo cm_loop_gain_db = $&cm_dc_db
echo cm_crossover_hz = $&cm_crossover
echo cm_phase_margin_deg = $&cm_margin

* Open-loop gain with the real load, from the closed stage's own nodes
alter i_break_p acmag=0
alter i_break_n acmag=0
alter v_in_p acmag=0.5
alter v_in_n acmag=0.5
alter @v_in_n[acphase]=180
ac dec 40 1k 10g
let open_loop=(v(out_p)-v(out_n))/(v(sum_n)-v(sum_p))
let open_loop_db=db(open_loop)
let gain_bandwidth=-1
meas ac gain_bandwidth when open_loop_db=0 fall=1
if gain_bandwidth < 0
  echo no unity-gain frequency found
  quit 1
end
let open_loop_dc_db=open_loop_db[0]
echo open_loop_gain_db = $&open_loop_dc_db
echo gain_bandwidth_hz = $&gain_bandwidth

* Input-referred noise at 1 MHz, sparse solver
alter v_in_n acmag=0
alter v_in_p acmag=1
noise v(out_p,out_n) v_in_p lin 2 1meg 1.001meg
setplot previous
let input_noise=inoise_spectrum[0]*1e9
echo input_noise_nv = $&input_noise
.endc

* Integrator follower split at its output
* Include the integrator's file by hand, because the deck places the
* follower amplifier and never the integrator cell itself. Inject in series
* (v_break_follower) and in shunt (i_break_follower) at the output, with the
* pin load on the feedback side of the break.
.include $ROOT/circuits/integrator.spice
v_follower_in follower_in vss dc {vdd/6}
xfollower follower_in follower_out follower_amp pbias vdd vss integrator_follower
v_break_follower follower_amp follower_out dc 0 ac 0
i_break_follower vss follower_amp dc 0 ac 0
c_follower_pin follower_out vss 10f                ; estimate, the pin's wire inside the integrator
c_follower_wiring follower_out vss 1p              ; the reader's wiring
c_follower_sample follower_out vss 1p              ; the reader's sampling capacitor, connected

.control
set num_threads=1

* Quiet the stage's sources
alter v_in_p acmag=0
alter v_in_n acmag=0
alter i_break_p acmag=0
alter i_break_n acmag=0
alter v_break_p acmag=0
alter v_break_n acmag=0

* Follower loop at both ends of the used range, with and without the reader
* Take the bottom at vdd/6 and the top 0.26 V above it, which covers the
* widest range, 0.22 to 0.47 V at ff_hot.
op
let supply = v(vdd)
let range_bottom = supply/6
let range_top = supply/6 + 0.26
set range_bottom_value = "$&range_bottom"
set range_top_value = "$&range_top"
foreach input $range_bottom_value $range_top_value
  foreach sample 1e-12 1e-15
    alter v_follower_in dc = $input
    alter c_follower_sample = $sample

    * Voltage, then current injection
    * Start at 10 Hz, below the follower's dominant pole near 3 kHz.
    alter i_break_follower acmag=0
    alter v_break_follower acmag=1
    ac dec 40 10 10g
    set voltage_plot = $curplot
    let follower_v1 = v(follower_amp)
    let follower_i1 = i(v_break_follower)
    alter v_break_follower acmag=0
    alter i_break_follower acmag=1
    ac dec 40 10 10g
    let follower_v2 = v(follower_amp)
    let follower_i2 = i(v_break_follower)
    let follower_loop = -1/(1-1/(2*({$voltage_plot}.follower_i1*follower_v2-{$voltage_plot}.follower_v1*follower_i2)+{$voltage_plot}.follower_v1+follower_i2))
    let follower_db = db(follower_loop)
    let follower_phase = 180/pi*cph(follower_loop)
    let follower_crossover = -1
    meas ac follower_crossover when follower_db=0 fall=1
    if follower_crossover lt 0
      echo no follower crossover found at $input V with $sample F sampling
      quit 1
    end
    meas ac follower_phase_at find follower_phase at=follower_crossover
    let follower_dc_db = follower_db[0]
    let follower_dc_phase = follower_phase[0]

    * Refuse a loop that is not negative feedback at low frequency
    if abs(follower_dc_phase) gt 20
      echo follower loop phase at 10 Hz is $&follower_dc_phase degrees
      quit 1
    end
    let follower_margin = 180 + follower_phase_at
    echo follower at $input V with $sample F sampling, loop gain $&follower_dc_db dB, crossover $&follower_crossover Hz
    echo follower_phase_margin_deg = $&follower_margin
  end
end
quit 0
.endc
.end
