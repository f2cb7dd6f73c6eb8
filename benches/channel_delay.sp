Delay difference between the two channels of the comparator pair
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/xor_pair.spice
.include $ROOT/circuits/rectifier.spice

* Supply and bias
vsup vdd 0 pwl(0 0 1u {vdd})
vgnd vss 0 0
iref vss ibias 10u
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Trim at the nominal zero, code 31 with the half-step cell on, both channels
vt5 t5 0 0
vt4 t4 0 pwl(0 0 1u {vdd})
vt3 t3 0 pwl(0 0 1u {vdd})
vt2 t2 0 pwl(0 0 1u {vdd})
vt1 t1 0 pwl(0 0 1u {vdd})
vt0 t0 0 pwl(0 0 1u {vdd})
vtest test 0 0

* Equal inputs, 80 mV peak differential at 1 MHz through the stage's output impedance
vdrive_p drive_p cm_ia sin(0 40m 1meg)
vdrive_n drive_n cm_ia sin(0 -40m 1meg)
ru_p drive_p u_in_p 3k
ru_n drive_n u_in_n 3k
rs_p drive_p s_in_p 3k
rs_n drive_n s_in_n 3k
xpair u_in_p u_in_n s_in_p s_in_n u ub u_clean s sb s_clean
+ t5 t4 t3 t2 t1 t0 t5 t4 t3 t2 t1 t0 test nbias pbias vdd vss comparator_pair

* Next-stage loads
* The channels drive the XOR pair and each a rectifier's gates, and clean drives a buffer's input.
xxor u ub s sb x xb vdd vss xor_pair
xrect_u u_in_p u_in_n u ub u_mag_p u_mag_n vdd vss rectifier
xrect_s s_in_p s_in_n s sb s_mag_p s_mag_n vdd vss rectifier
xbuf_u u_clean_buf u_clean vdd vss sg13g2_buf_1
xbuf_s s_clean_buf s_clean vdd vss sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(u) v(s) v(vdd)

.control
set num_threads=1
tran 0.2n 2.1u 1.3u 1n
meas tran vdd_now find v(vdd) at=1.4u
let mid = vdd_now/2

* Edges in the second period, falling near 1.5 us and rising near 2 us
* Clear each result first, because a failed meas keeps its old value.
foreach name u_r u_f s_r s_f
  let $name = 0
end
meas tran u_r when v(u)=mid rise=1 from=1.4u
meas tran u_f when v(u)=mid fall=1 from=1.4u
meas tran s_r when v(s)=mid rise=1 from=1.4u
meas tran s_f when v(s)=mid fall=1 from=1.4u
if ( u_r lt 1.4e-6 | u_f lt 1.4e-6 | s_r lt 1.4e-6 | s_f lt 1.4e-6 )
  echo "error: an edge was not found"
  quit 1
end

* Difference of the unknown against the sense channel, each edge
let rise_ps = (u_r - s_r)*1e12
let fall_ps = (u_f - s_f)*1e12
echo "rise_difference_ps = $&rise_ps"
echo "fall_difference_ps = $&fall_ps"
let worst = abs(rise_ps)
if abs(fall_ps) gt worst
  let worst = abs(fall_ps)
end
echo "delay_difference_ps = $&worst"
.endc
.end
