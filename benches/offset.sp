Channel offset, trim search and step

* Supply and bias
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
iibias vss ibias 10u
* Give the reference's pin its pad and line, an estimate. An ideal current
* into the bare pin stopped ngspice when test fell in one mismatch sample.
cpin_ibias ibias vss 1p
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Logic pins
* Scale each 0 or 1 level to the supply, so a pin never rises above vdd.
* Release test from 10.7 us to 11.5 us by a ramp that ngspice sees as
* breakpoints. Test released by a step, a 10 ns edge or a 100 ns ramp stopped
* ngspice in some mismatch samples. Begin the ramp 0.2 us after the stop where
* code 63 is applied, so that ngspice meets the two changes one at a time.
vtest_level test_level 0 pwl(0 1 10.7u 1 11.5u 0)
btest test_drive 0 v = v(test_level)*v(vdd)
rtest test_drive test 100
vlevel_u5 level_u5 0 dc 1
vlevel_u4 level_u4 0 dc 0
vlevel_u3 level_u3 0 dc 0
vlevel_u2 level_u2 0 dc 0
vlevel_u1 level_u1 0 dc 0
vlevel_u0 level_u0 0 dc 0
vlevel_s5 level_s5 0 dc 1
vlevel_s4 level_s4 0 dc 0
vlevel_s3 level_s3 0 dc 0
vlevel_s2 level_s2 0 dc 0
vlevel_s1 level_s1 0 dc 0
vlevel_s0 level_s0 0 dc 0
* Trim pins' tester lines
* Give each trim pin a 1 kohm, 1 pF line, so that a code altered at a stop
* arrives as an edge. A code applied through 100 ohm moved every trim gate
* within the first step after the stop, and ngspice stopped there.
btu5 tu5_drive 0 v = v(level_u5)*v(vdd)
rtu5 tu5_drive tu5 1k
ctu5 tu5 vss 1p
btu4 tu4_drive 0 v = v(level_u4)*v(vdd)
rtu4 tu4_drive tu4 1k
ctu4 tu4 vss 1p
btu3 tu3_drive 0 v = v(level_u3)*v(vdd)
rtu3 tu3_drive tu3 1k
ctu3 tu3 vss 1p
btu2 tu2_drive 0 v = v(level_u2)*v(vdd)
rtu2 tu2_drive tu2 1k
ctu2 tu2 vss 1p
btu1 tu1_drive 0 v = v(level_u1)*v(vdd)
rtu1 tu1_drive tu1 1k
ctu1 tu1 vss 1p
btu0 tu0_drive 0 v = v(level_u0)*v(vdd)
rtu0 tu0_drive tu0 1k
ctu0 tu0 vss 1p
bts5 ts5_drive 0 v = v(level_s5)*v(vdd)
rts5 ts5_drive ts5 1k
cts5 ts5 vss 1p
bts4 ts4_drive 0 v = v(level_s4)*v(vdd)
rts4 ts4_drive ts4 1k
cts4 ts4 vss 1p
bts3 ts3_drive 0 v = v(level_s3)*v(vdd)
rts3 ts3_drive ts3 1k
cts3 ts3 vss 1p
bts2 ts2_drive 0 v = v(level_s2)*v(vdd)
rts2 ts2_drive ts2 1k
cts2 ts2 vss 1p
bts1 ts1_drive 0 v = v(level_s1)*v(vdd)
rts1 ts1_drive ts1 1k
cts1 ts1 vss 1p
bts0 ts0_drive 0 v = v(level_s0)*v(vdd)
rts0 ts0_drive ts0 1k
cts0 ts0 vss 1p

* Triangles at the channel inputs
* Each measurement is one period from a peak, whose slopes are equal, so the
* mean of the input at the two switching instants cancels the delay. Enter
* each train at a peak within 20 ns, because there the coupling network's
* steady state needs no charge, and a train entered elsewhere leaves an error
* that decays only with the network's 56 us. Read from the entry peak and
* take no period more than the reads need, because each crossing costs about
* 65 time points.
* Alter a code only 20 ns after a peak, at a corner on the slope, where every
* comparator reads high before and after and ngspice takes a short step. A
* code altered after a long quiet step stopped ngspice, and so did a
* comparator left at balance, so hold code 63 from the search's end until
* the first train's entry. In a train, pass through code 63 20 ns before
* each new code, so that the trim bits first only turn on and then only turn
* off. Changed at once, the carry from 31 to 32 passed through lower codes
* and switched the comparator at the change in four of eight samples at
* ss_cold.
* The trim condition's train: the held code at 2 mV, then code 32 at 10 mV.
* The electrode run ends after the first of them.
vtrim_train trim_train 0 pwl(0 0 8u 0 8.5u 0 9u 0 9.5u 0 10u 0 10.5u 0
+ 11.8u 0 11.82u 2m 11.84u 1.8m 12.22u -2m 12.62u 2m 12.64u 10m 12.66u 9.2m 12.68u 8.4m 13.14u -10m 13.64u 10m)
* The corner's train: the held code at 2 mV. The control block appends the
* step's trains, sized from the untrimmed offsets.
vcorner_train corner_train 0 pwl(0 0 11.8u 0 11.82u 2m 11.84u 1.8m 12.22u -2m 12.62u 2m)
vtrim_select trim_select 0 dc 1
btriangle triangle 0 v = v(trim_train)*v(trim_select) + v(corner_train)*(1 - v(trim_select))
* The electrode run doubles the unknown channel's triangle, which gives the
* same amplitude at its pins behind 100.5 kohm.
vunknown_scale unknown_scale 0 dc 1
bdrive_up drive_up 0 v = v(vcm) + v(triangle)*v(unknown_scale)/2
bdrive_un drive_un 0 v = v(vcm) - v(triangle)*v(unknown_scale)/2
bdrive_sp drive_sp 0 v = v(vcm) + v(triangle)/2
bdrive_sn drive_sn 0 v = v(vcm) - v(triangle)/2

* Sources
* The unknown channel's 100 ohm grows to the electrodes' 100.5 kohm when the
* bench's ideal switches open for the electrode run.
rsource_up drive_up source_up 100
relectrode_up source_up zin_p 100.4k
sbypass_up source_up zin_p bypass 0 bypass
rsource_un drive_un source_un 100
relectrode_un source_un zin_n 100.4k
sbypass_un source_un zin_n bypass 0 bypass
vbypass bypass 0 dc 1
.model bypass sw vt=0.5 vh=0.1 ron=1m roff=1e13
rsource_sp drive_sp sense_p 100
rsource_sn drive_sn sense_n 100

* Channels
* Let the electrode run hold the unknown channel's tie open.
btie tie_drive 0 v = v(test_level)*v(vdd)*v(tie_select)
rtie tie_drive tie_u 100
vtie_select tie_select 0 dc 1
xmux_u zin_p zin_n vcm tie_u vdd vss test_mux
xmux_s sense_p sense_n vcm test vdd vss test_mux
xia_u zin_p zin_n amp_u_p amp_u_n cm_ia nbias pbias vdd vss ia
xia_s sense_p sense_n amp_s_p amp_s_n cm_ia nbias pbias vdd vss ia
xcoupling_u amp_u_p amp_u_n comp_u_p comp_u_n cm_ia test vdd vss coupling
xcoupling_s amp_s_p amp_s_n comp_s_p comp_s_n cm_ia test vdd vss coupling
.include $ROOT/circuits/comparator_pair.spice
xpair comp_u_p comp_u_n comp_s_p comp_s_n u ub u_clean s sb s_clean
+ tu5 tu4 tu3 tu2 tu1 tu0 ts5 ts4 ts3 ts2 ts1 ts0 test nbias pbias vdd vss comparator_pair

* Next-stage loads
* Leave the rectifiers out, because the network keeps their load on the stage
* from the comparator's threshold, and with them ngspice stops at a crossing
* of 16 uV/ns at the comparator input. The capacitors stand for the XOR pair's
* and the rectifier's gates.
cload_u u vss 20f
cload_ub ub vss 20f
cload_s s vss 20f
cload_sb sb vss 20f

* Set chgtol to 1 fC, a tenth of the default. On the extracted pair two of
* 30 samples at tt stopped with the default, one 17 ns after test began to
* fall and one in the corner run, and both ran through at 1 fC: the drawn
* pair's small nodes swing less charge than the default tolerance watches.
.option method=gear reltol=1e-4 chgtol=1e-15
.save v(u) v(ub) v(s) v(sb) v(zin_p) v(zin_n) v(sense_p) v(sense_n) v(vdd) v(nbias)
+ v(xpair.xu.step_hi) v(xpair.xu.step_lo)

.control
set num_threads=1

* Keep the corner's conditions
let supply_wave = @vsupply[pwl]
let corner_supply = supply_wave[3]
set corner_temp = $temp
echo "corner temperature $corner_temp C, supply $&corner_supply V"

* Trim condition, 27 C and 1.2 V
option temp=27
alter @vsupply[pwl] = [ 0 0 1u 1.2 ]

* Two runs of the trim condition
* The first takes the search and reads both channels with 100 ohm sources.
* The second reads the unknown channel with the electrodes' 100.5 kohm in
* place from the start and that channel's test tie held open, so the coupling
* network charges to the stage's output with that source while test is high.
* Change the source only while test is high, because a source changed after
* test falls moves the stage's DC output by the stage offset's share, which
* the network passes and lets decay only with its 56 us. Read 0.7 us after
* such a change, the offset at tt was up to 0.96 mV off its value 400 us
* later. Read the electrode case at the same time after test falls as the
* first run's held code, because the network's common mode when test falls
* moves the offset by some uV in mismatch samples.
foreach run 1 2
  if $run = 2
    alter vbypass dc = 0
    alter vtie_select dc = 0
    alter vunknown_scale dc = 2
    foreach k 5 4 3 2 1 0
      alter vlevel_u$k dc = 0
      alter vlevel_s$k dc = 0
    end
    alter vlevel_u5 dc = 1
    alter vlevel_s5 dc = 1
  end

  * Six-step search with test high
  * Start 7 us after the supply ramp, so that test falls with the network's
  * common mode within about 0.5 mV of its end. The comparators' offsets at
  * ss_cold follow that common mode: with test released at 7.7 us, 2.5 mV
  * off, two of eight samples at ss_cold kept a code one lower and the drift
  * at ss_cold moved by up to 0.12 mV. Read each sign 0.5 us after its code,
  * as the tester does. Keep a bit only while the comparator reads low,
  * because a higher code pulls it high. Repeat the search in the electrode
  * run, so that both runs pass the same codes, and keep the first run's
  * codes.
  let code_u = 0
  let code_s = 0
  let bit = 32
  let try_u = 32
  let try_s = 32
  stop when time = 8u
  stop when time = 8.5u
  stop when time = 9u
  stop when time = 9.5u
  stop when time = 10u
  stop when time = 10.5u
  stop when time = 11.84u
  * Limit the step to 5 ns, because ngspice restarts a failed Newton step of
  * the kit's OSDI devices from the failed iterate, so a comparator that had
  * to switch within one longer step stopped the transient for good. At
  * 10 ns the electrode run stopped at ff_hot on the extracted pair, 0.13 us
  * after code 63 followed the search, as the phase decks' search once did.
  if $run = 1
    stop when time = 12.66u
    stop when time = 12.68u
    echo "trim condition, 100 ohm: search from 8 us, held codes at 11.84 us, code 32 at 12.68 us"
    tran 5n 13.64u 0 5n
  else
    echo "trim condition, electrodes: search from 8 us, held codes at 11.84 us"
    tran 5n 12.62u 0 5n
  end
  repeat 6
    let last = length(time) - 1
    let sign_u = v(u)[last]
    let sign_s = v(s)[last]
    if sign_u lt 0.6
      let code_u = try_u
    end
    if sign_s lt 0.6
      let code_s = try_s
    end
    let read_us = 1e6*time[last]
    echo "run $run, search step $&bit at $&read_us us: u $&sign_u V, s $&sign_s V, codes $&code_u $&code_s"
    let bit = floor(bit/2)
    let try_u = code_u + bit
    let try_s = code_s + bit

    * Apply the next trial, or code 63 while test falls after the last step
    if bit lt 1
      let try_u = 63
      let try_s = 63
    end
    let weight = 32
    foreach k 5 4 3 2 1 0
      let level_u = floor(try_u/weight) - 2*floor(try_u/(2*weight))
      let level_s = floor(try_s/weight) - 2*floor(try_s/(2*weight))
      alter vlevel_u$k dc = $&level_u
      alter vlevel_s$k dc = $&level_s
      let weight = weight/2
    end
    resume
  end
  if $run = 1
    set held_u = "$&code_u"
    set held_s = "$&code_s"
    echo "code_u = $held_u"
    echo "code_s = $held_s"
  else
    echo "electrode run's search: codes $&code_u $&code_s"
  end

  * Apply the held codes at the train's entry
  let weight = 32
  foreach k 5 4 3 2 1 0
    let level_u = floor($held_u/weight) - 2*floor($held_u/(2*weight))
    let level_s = floor($held_s/weight) - 2*floor($held_s/(2*weight))
    alter vlevel_u$k dc = $&level_u
    alter vlevel_s$k dc = $&level_s
    let weight = weight/2
  end
  resume

  * Apply code 63 and then code 32 at the 10 mV train's entry
  if $run = 1
    foreach k 5 4 3 2 1 0
      alter vlevel_u$k dc = 1
      alter vlevel_s$k dc = 1
    end
    resume
    foreach k 4 3 2 1 0
      alter vlevel_u$k dc = 0
      alter vlevel_s$k dc = 0
    end
    resume
  end

  * Show the trim condition's bias
  if $run = 1
    set measured = ( nbias_trim step_hi_trim step_lo_trim )
    foreach name $measured
      let $name = 1e99
    end
    meas tran nbias_trim find v(nbias) at=11.7u
    meas tran step_hi_trim find v(xpair.xu.step_hi) at=11.7u
    meas tran step_lo_trim find v(xpair.xu.step_lo) at=11.7u
    foreach name $measured
      if $name ge 1e98
        echo "error: $name could not be measured"
        quit 1
      end
    end
    let nbias_mv = 1e3*nbias_trim
    let drop_mv = 1e3*(step_hi_trim - step_lo_trim)
    set nbias_trim_mv = "$&nbias_mv"
    set step_drop_trim_mv = "$&drop_mv"
  end

  * Read one period of each channel
  * Take the input at the pins less their quiet level just before the train,
  * because the network blocks the pins' DC and a 100.5 kohm source divides
  * the triangle. Phase 1 is code 32, phase 2 the held code, and phase 3 the
  * electrode run's phase 2.
  let input_u = v(zin_p) - v(zin_n)
  let input_s = v(sense_p) - v(sense_n)
  let output_u = v(u) - v(ub)
  let output_s = v(s) - v(sb)
  if $run = 1
    set phases = ( 1 2 )
  else
    set phases = ( 3 )
  end
  foreach phase $phases
    set quiet = 11.78e-6
    if $phase = 1
      set from = 12.64e-6
      set period = 1e-6
    else
      set from = 11.82e-6
      set period = 0.8e-6
    end
    let middle = $from + $period/2
    let end = $from + $period
    foreach channel u s
      set measured = ( first second level )
      foreach name $measured
        let $name = 1e99
      end
      meas tran first find input_$channel when output_$channel=0 cross=1 from=$from to=$&middle
      meas tran second find input_$channel when output_$channel=0 cross=1 from=$&middle to=$&end
      meas tran level find input_$channel at=$quiet
      foreach name $measured
        if $name ge 1e98
          echo "error: the $name value of channel $channel could not be measured in phase $phase"
          quit 1
        end
      end

      * Keep minus the switching point, so a higher code gives a higher offset
      let offset = -1e3*((first + second)/2 - level)
      let width = 1e3*abs(second - first)
      set offset_$channel$phase = "$&offset"
      echo "phase $phase channel $channel: offset $&offset mV, switching points $&width mV apart"
    end
  end
  delete all
end
let sense_moved = $offset_s3 - $offset_s2
echo "sense channel between the two runs: moved by $&sense_moved mV"

* Corner's own temperature and supply
* Restart from a ramp with test high and release test at the trim
* condition's time, so the drift compares reads taken in the same state of
* the network. Hold code 63 until the first train, because a comparator left
* at balance while test falls stopped ngspice.
option temp=$corner_temp
alter @vsupply[pwl] = [ 0 0 1u $&corner_supply ]
alter vtrim_select dc = 0
alter vbypass dc = 1
alter vtie_select dc = 1
alter vunknown_scale dc = 1
foreach k 5 4 3 2 1 0
  alter vlevel_u$k dc = 1
  alter vlevel_s$k dc = 1
end

* Step's trains
* Read codes 31 and 32 at 10 uV/ns right after the held code, then codes 0
* and 63 at 20 mV and 20 uV/ns, so the carry follows no entry step. At
* ss_cold the mean step read 0.4 uV above a read at 10 uV/ns, and 3 uV
* above it at 80 uV/ns, from the comparator's delay. Size the carry's train
* from the larger untrimmed offset and widen the other above 20 mV where
* that offset needs, so that every peak passes its threshold by at least
* 1.3 mV and no period is longer than it needs.
let spread = abs($offset_u1)
if abs($offset_s1) gt spread
  let spread = abs($offset_s1)
end
let narrow = 1e-3*(1.5 + spread)
let wide = 1e-3*(13 + spread)
if wide lt 20e-3
  let wide = 20e-3
end
let period_narrow = 1e-8*ceil(1e8*4*narrow/10e3)
let period_wide = 1e-8*ceil(1e8*4*wide/20e3)
let start_31 = 12.64e-6
let start_32 = start_31 + period_narrow
let start_0 = start_32 + period_narrow + 20e-9
let start_63 = start_0 + period_wide
let finish = start_63 + period_wide
let narrow_code = narrow*(1 - 80e-9/period_narrow)
let narrow_next = narrow*(1 - 160e-9/period_narrow)
let wide_code = wide*(1 - 80e-9/period_wide)
let wide_next = wide*(1 - 160e-9/period_wide)
let code_31 = start_31 + 20e-9
let trough_31 = start_31 + period_narrow/2
let code_32 = start_32 + 20e-9
let trough_32 = start_32 + period_narrow/2
let end_32 = start_32 + period_narrow
let code_0 = start_0 + 20e-9
let trough_0 = start_0 + period_wide/2
let code_63 = start_63 + 20e-9
let trough_63 = start_63 + period_wide/2
let next_31 = code_31 + 20e-9
let next_32 = code_32 + 20e-9
let next_0 = code_0 + 20e-9
let next_63 = code_63 + 20e-9
alter @vcorner_train[pwl] = [ 0 0 11.8e-6 0 11.82e-6 2e-3 11.84e-6 1.8e-3 12.22e-6 -2e-3 12.62e-6 2e-3 $&start_31 $&narrow $&code_31 $&narrow_code $&next_31 $&narrow_next $&trough_31 -$&narrow $&start_32 $&narrow $&code_32 $&narrow_code $&next_32 $&narrow_next $&trough_32 -$&narrow $&end_32 $&narrow $&start_0 $&wide $&code_0 $&wide_code $&next_0 $&wide_next $&trough_0 -$&wide $&start_63 $&wide $&code_63 $&wide_code $&next_63 $&wide_next $&trough_63 -$&wide $&finish $&wide ]
stop when time = 11.84u
stop when time = $&code_31
stop when time = $&next_31
stop when time = $&code_32
stop when time = $&next_32
stop when time = $&code_0
stop when time = $&next_0
stop when time = $&code_63
stop when time = $&next_63
set from_5 = "$&start_0"
set from_6 = "$&start_63"
set from_7 = "$&start_31"
set from_8 = "$&start_32"
set period_wide = "$&period_wide"
set period_narrow = "$&period_narrow"
* Limit the step to 10 ns. Only the search's code steps have stopped a run
* at that limit, so this longer run keeps it for its run time.
let narrow_mv = 1e3*narrow
let wide_mv = 1e3*wide
echo "corner: held codes at 11.84 us, codes 31 and 32 at $&narrow_mv mV, 0 and 63 at $&wide_mv mV"
tran 10n $&finish 0 10n

* Apply the held codes at the first train's entry
let weight = 32
foreach k 5 4 3 2 1 0
  let level_u = floor($held_u/weight) - 2*floor($held_u/(2*weight))
  let level_s = floor($held_s/weight) - 2*floor($held_s/(2*weight))
  alter vlevel_u$k dc = $&level_u
  alter vlevel_s$k dc = $&level_s
  let weight = weight/2
end
resume
foreach code 31 32 0 63
  foreach k 5 4 3 2 1 0
    alter vlevel_u$k dc = 1
    alter vlevel_s$k dc = 1
  end
  resume
  let weight = 32
  foreach k 5 4 3 2 1 0
    let level = floor($code/weight) - 2*floor($code/(2*weight))
    alter vlevel_u$k dc = $&level
    alter vlevel_s$k dc = $&level
    let weight = weight/2
  end
  resume
end

* Show the corner's bias
set measured = ( nbias_corner step_hi_corner step_lo_corner )
foreach name $measured
  let $name = 1e99
end
meas tran nbias_corner find v(nbias) at=11.7u
meas tran step_hi_corner find v(xpair.xu.step_hi) at=11.7u
meas tran step_lo_corner find v(xpair.xu.step_lo) at=11.7u
foreach name $measured
  if $name ge 1e98
    echo "error: $name could not be measured"
    quit 1
  end
end
let nbias_mv = 1e3*nbias_corner
let drop_mv = 1e3*(step_hi_corner - step_lo_corner)
echo "nbias_trim_mv = $nbias_trim_mv"
echo "nbias_corner_mv = $&nbias_mv"
echo "step_drop_trim_mv = $step_drop_trim_mv"
echo "step_drop_corner_mv = $&drop_mv"

* Read one period of each channel
* Phase 4 is the held code, phases 5 to 8 codes 0, 63, 31 and 32.
let input_u = v(zin_p) - v(zin_n)
let input_s = v(sense_p) - v(sense_n)
let output_u = v(u) - v(ub)
let output_s = v(s) - v(sb)
foreach phase 4 5 6 7 8
  set quiet = 11.78e-6
  if $phase = 4
    set from = 11.82e-6
    set period = 0.8e-6
  end
  if $phase = 5
    set from = $from_5
    set period = $period_wide
  end
  if $phase = 6
    set from = $from_6
    set period = $period_wide
  end
  if $phase = 7
    set from = $from_7
    set period = $period_narrow
  end
  if $phase = 8
    set from = $from_8
    set period = $period_narrow
  end
  let middle = $from + $period/2
  let end = $from + $period
  foreach channel u s
    set measured = ( first second level )
    foreach name $measured
      let $name = 1e99
    end
    meas tran first find input_$channel when output_$channel=0 cross=1 from=$from to=$&middle
    meas tran second find input_$channel when output_$channel=0 cross=1 from=$&middle to=$&end
    meas tran level find input_$channel at=$quiet
    foreach name $measured
      if $name ge 1e98
        echo "error: the $name value of channel $channel could not be measured in phase $phase"
        quit 1
      end
    end

    * Keep minus the switching point, so a higher code gives a higher offset
    let offset = -1e3*((first + second)/2 - level)
    let width = 1e3*abs(second - first)
    set offset_$channel$phase = "$&offset"
    echo "phase $phase channel $channel: offset $&offset mV, switching points $&width mV apart"
  end
end

* Figures, rounded to 0.1 uV
let untrimmed = floor($offset_u1*1e4+0.5)/1e4
let untrimmed_sense = floor($offset_s1*1e4+0.5)/1e4
let trimmed_u = floor(abs($offset_u2)*1e4+0.5)/1e4
let trimmed_s = floor(abs($offset_s2)*1e4+0.5)/1e4
let drift_u = floor(($offset_u4 - $offset_u2)*1e4+0.5)/1e4
let drift_s = floor(($offset_s4 - $offset_s2)*1e4+0.5)/1e4
let step_mean_u = floor(($offset_u6 - $offset_u5)/63*1e4+0.5)/1e4
let step_mean_s = floor(($offset_s6 - $offset_s5)/63*1e4+0.5)/1e4
let step_carry_u = floor(($offset_u8 - $offset_u7)*1e4+0.5)/1e4
let step_carry_s = floor(($offset_s8 - $offset_s7)*1e4+0.5)/1e4
let electrode_shift = floor(abs($offset_u3 - $offset_u2)*1e4+0.5)/1e4
echo "untrimmed_mv = $&untrimmed"
echo "untrimmed_sense_mv = $&untrimmed_sense"
echo "trimmed_mv = $&trimmed_u"
echo "trimmed_mv = $&trimmed_s"
echo "drift_mv = $&drift_u"
echo "drift_mv = $&drift_s"
echo "step_mv = $&step_mean_u"
echo "step_mv = $&step_carry_u"
echo "step_mv = $&step_mean_s"
echo "step_mv = $&step_carry_s"
echo "code_u = $held_u"
echo "code_s = $held_s"
echo "electrode_shift_mv = $&electrode_shift"
rusage all
.endc
.end
