Hysteresis of the clean copy of one comparator

* Supply and bias
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
iibias vss ibias 10u
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Trim at mid-scale, test high
vtrim5 t5 0 pwl(0 0 1u {vdd})
vtest test 0 pwl(0 0 1u {vdd})

* Slow triangle of 6 mV peak at the comparator input
* Drive it through the stage's output impedance of about 3 kohm a side.
vtriangle triangle 0 pwl(0 0 2u 0 5u 6m 11u -6m 17u 6m)
bdrive_p drive_p 0 v = v(cm_ia) + v(triangle)/2
bdrive_n drive_n 0 v = v(cm_ia) - v(triangle)/2
rdrive_p drive_p in_p 3k
rdrive_n drive_n in_n 3k
xcomparator in_p in_n out outb clean t5 vss vss vss vss vss test nbias pbias vdd vss comparator

* Next-stage load
xload clean_read clean vdd vss sg13g2_buf_1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(triangle) v(out) v(clean) v(vdd)
tran 2n 17u

* Thresholds of out and clean
* Preset each result, because a failed meas keeps its old value.
set measured = ( vdd_now out_rise out_fall clean_rise clean_fall )
foreach name $measured
  let $name = 1e99
end
meas tran vdd_now find v(vdd) at=3u
let half = vdd_now/2
meas tran out_rise find v(triangle) when v(out)=half rise=1 from=2.5u
meas tran out_fall find v(triangle) when v(out)=half fall=1 from=2.5u
meas tran clean_rise find v(triangle) when v(clean)=half rise=1 from=2.5u
meas tran clean_fall find v(triangle) when v(clean)=half fall=1 from=2.5u
foreach name $measured
  if $name ge 1e98
    echo "error: $name could not be measured"
    quit 1
  end
end

* Widths at the comparator and at the channel input
* Refer to the channel input through the stage's gain of 4.
let hysteresis_mv = 1e3*(clean_rise - clean_fall)
let hysteresis_channel_mv = hysteresis_mv/4
let out_width_mv = 1e3*(out_rise - out_fall)
echo "hysteresis_mv = $&hysteresis_mv"
echo "hysteresis_channel_mv = $&hysteresis_channel_mv"
echo "out_width_mv = $&out_width_mv"
if hysteresis_mv le 0
  echo "error: clean shows no hysteresis"
  quit 1
end
.endc
.end
