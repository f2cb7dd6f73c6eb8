Channel offset after test falls behind the electrodes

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
* Read the second 2 mV period of a short train just after test falls and
* another after the 2 ms wait. Enter and leave each train at a peak within
* 20 ns, where the coupling network's steady state needs no charge. Put a
* corner at every stop of the search as well, so that ngspice takes a short
* step there: a code altered after a long quiet step stopped it.
vtriangle triangle 0 pwl(0 0 8u 0 8.5u 0 9u 0 9.5u 0 10u 0 10.5u 0 11u 0 11.5u 0 12u 0
+ 12.5u 0 12.52u 2m 12.92u -2m 13.32u 2m 13.72u -2m 14.12u 2m 14.14u 0
+ 2011.5u 0 2011.52u 2m 2011.92u -2m 2012.32u 2m 2012.72u -2m 2013.12u 2m 2013.14u 0)
bdrive_p drive_p 0 v = v(vcm) + v(triangle)/2
bdrive_n drive_n 0 v = v(vcm) - v(triangle)/2

* Electrodes on the unknown channel
* Each is 500 ohm in series with 10 nF parallel to 100 kohm, uncharged at the start.
relectrode_series_p drive_p electrode_p 500
relectrode_leak_p electrode_p zin_p 100k
celectrode_p electrode_p zin_p 10n
relectrode_series_n drive_n electrode_n 500
relectrode_leak_n electrode_n zin_n 100k
celectrode_n electrode_n zin_n 10n

* Sense channel source
rsource_sp drive_p sense_p 100
rsource_sn drive_n sense_n 100

* Channels
xmux_u zin_p zin_n vcm test vdd vss test_mux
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

.option method=gear reltol=1e-4
.save v(u) v(ub) v(s) v(sb) v(vdd) v(zin_p) v(zin_n) v(sense_p) v(sense_n) v(amp_u_p) v(amp_u_n)

.control
set num_threads=1

* Six-step search with test high
* Start 8 us after the supply ramp, when the coupling network has settled.
* Read each sign 0.5 us after its code and keep a bit only while the
* comparator reads low. Hold code 63 while test falls, because a comparator
* left at balance then stopped ngspice, and apply the held codes at 12 us.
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
stop when time = 12u
tran 10n 2013.2u 0 2u
repeat 6
  let last = length(time) - 1
  let sign_u = v(u)[last]
  let sign_s = v(s)[last]
  let half = v(vdd)[last]/2
  if sign_u lt half
    let code_u = try_u
  end
  if sign_s lt half
    let code_s = try_s
  end
  let read_us = 1e6*time[last]
  echo "search step $&bit at $&read_us us: u $&sign_u V, s $&sign_s V, codes $&code_u $&code_s"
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
set held_u = "$&code_u"
set held_s = "$&code_s"

* Apply the held codes once test has fallen
let weight = 32
foreach k 5 4 3 2 1 0
  let level_u = floor(code_u/weight) - 2*floor(code_u/(2*weight))
  let level_s = floor(code_s/weight) - 2*floor(code_s/(2*weight))
  alter vlevel_u$k dc = $&level_u
  alter vlevel_s$k dc = $&level_s
  let weight = weight/2
end
resume
delete all

* Read one period of each channel just after test falls and after the wait
* Take the input at the pins less their quiet level just before the train,
* because the network blocks the pins' DC.
let input_u = v(zin_p) - v(zin_n)
let input_s = v(sense_p) - v(sense_n)
let output_u = v(u) - v(ub)
let output_s = v(s) - v(sb)
foreach read 1 2
  if $read = 1
    set from = 13.32e-6
    set quiet = 12.48e-6
  end
  if $read = 2
    set from = 2012.32e-6
    set quiet = 2011.48e-6
  end
  let middle = $from + 0.4e-6
  let end = $from + 0.8e-6
  foreach channel u s
    set measured = ( falling rising level )
    foreach name $measured
      let $name = 1e99
    end
    meas tran falling find input_$channel when output_$channel=0 cross=1 from=$from to=$&middle
    meas tran rising find input_$channel when output_$channel=0 cross=1 from=$&middle to=$&end
    meas tran level find input_$channel at=$quiet
    foreach name $measured
      if $name ge 1e98
        echo "error: the $name value of channel $channel could not be measured in read $read"
        quit 1
      end
    end

    * Keep minus the switching point, so a higher code gives a higher offset
    let offset = -1e3*((falling + rising)/2 - level)
    set offset_$channel$read = "$&offset"
    echo "channel $channel, read $read: offset $&offset mV"
  end
end

* Stage output after the wait, to show the electrodes have charged
let stage_dc = 1e3*(v(amp_u_p) - v(amp_u_n))
set measured = ( stage_start stage_wait )
foreach name $measured
  let $name = 1e99
end
meas tran stage_start find stage_dc at=12.48u
meas tran stage_wait find stage_dc at=2011.48u
foreach name $measured
  if $name ge 1e98
    echo "error: $name could not be measured"
    quit 1
  end
end
echo "stage_output_start_mv = $&stage_start"
echo "stage_output_wait_mv = $&stage_wait"

* Figures
let shift = $offset_u2 - $offset_u1
echo "offset_start_mv = $offset_u1"
echo "offset_wait_mv = $offset_u2"
echo "offset_wait_sense_mv = $offset_s2"
echo "shift_after_wait_mv = $&shift"
echo "code_u = $held_u"
echo "code_s = $held_s"
rusage all
.endc
.end
