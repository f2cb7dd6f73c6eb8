Comparator delay against overdrive
.include $ROOT/circuits/comparator_pair.spice

* Supply and bias
vsup vdd 0 pwl(0 0 1u {vdd})
vgnd vss 0 0
iref vss ibias 10u
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Supply of the comparator pair alone, for its power
vdut vdd vdd_dut 0

* Trim at the nominal zero, code 31 with the half-step cell on
vt5 t5 0 0
vt4 t4 0 pwl(0 0 1u {vdd})
vt3 t3 0 pwl(0 0 1u {vdd})
vt2 t2 0 pwl(0 0 1u {vdd})
vt1 t1 0 pwl(0 0 1u {vdd})
vt0 t0 0 pwl(0 0 1u {vdd})
vtest test 0 0

* Small input, 80 mV peak differential through the stage's output impedance
vsmall_p small_p cm_ia sin(0 40m 1meg)
vsmall_n small_n cm_ia sin(0 -40m 1meg)
rsmall_p small_p small_in_p 3k
rsmall_n small_n small_in_n 3k

* Large input, 160 mV peak differential
vlarge_p large_p cm_ia sin(0 80m 1meg)
vlarge_n large_n cm_ia sin(0 -80m 1meg)
rlarge_p large_p large_in_p 3k
rlarge_n large_n large_in_n 3k

* The drawn pair, the small input on the unknown channel and the large on the sense channel
xpair small_in_p small_in_n large_in_p large_in_n small_out small_outb small_clean
+ large_out large_outb large_clean t5 t4 t3 t2 t1 t0 t5 t4 t3 t2 t1 t0 test nbias pbias vdd_dut vss comparator_pair

* Next-stage loads
* Each comparator drives an XOR pair and a rectifier's gates, and clean drives a buffer's input.
xxor_small small_out small_outb vss vdd small_x small_xb vdd vss xor_pair
xrect_small small_in_p small_in_n small_out small_outb small_mag_p small_mag_n vdd vss rectifier
xbuf_small small_clean_buf small_clean vdd vss sg13g2_buf_1
xxor_large large_out large_outb vss vdd large_x large_xb vdd vss xor_pair
xrect_large large_in_p large_in_n large_out large_outb large_mag_p large_mag_n vdd vss rectifier
xbuf_large large_clean_buf large_clean vdd vss sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(small_in_p) v(small_in_n) v(large_in_p) v(large_in_n) v(small_out) v(large_out) v(small_clean) v(vdd) i(vdut)

.control
set num_threads=1
tran 0.2n 2.1u 1.3u 1n
let vsmall = v(small_in_p) - v(small_in_n)
let vlarge = v(large_in_p) - v(large_in_n)
let half = v(vdd)/2
meas tran vdd_now find v(vdd) at=1.4u
let mid = vdd_now/2

* Crossings in the second period, falling at 1.5 us and rising at 2 us
* Clear each result first, because a failed meas keeps its old value.
foreach name small_in_r small_in_f small_out_r small_out_f large_in_r large_in_f large_out_r large_out_f small_clean_f
  let $name = 0
end
meas tran small_in_r when vsmall=0 rise=1 from=1.4u
meas tran small_in_f when vsmall=0 fall=1 from=1.4u
meas tran small_out_r when v(small_out)=mid rise=1 from=1.4u
meas tran small_out_f when v(small_out)=mid fall=1 from=1.4u
meas tran large_in_r when vlarge=0 rise=1 from=1.4u
meas tran large_in_f when vlarge=0 fall=1 from=1.4u
meas tran large_out_r when v(large_out)=mid rise=1 from=1.4u
meas tran large_out_f when v(large_out)=mid fall=1 from=1.4u
meas tran small_clean_f when v(small_clean)=mid fall=1 from=1.5u
meas tran supply_current avg i(vdut) from=1.4u to=2.0u

* Refuse to print stale figures
if ( small_in_r lt 1.4e-6 | small_out_r lt 1.4e-6 | large_in_r lt 1.4e-6 | large_out_r lt 1.4e-6 | small_in_f lt 1.4e-6 | small_out_f lt 1.4e-6 | large_in_f lt 1.4e-6 | large_out_f lt 1.4e-6 | small_clean_f lt 1.4e-6 )
  echo "error: a crossing was not found"
  quit 1
end

let small_rise = (small_out_r - small_in_r)*1e9
let small_fall = (small_out_f - small_in_f)*1e9
let large_rise = (large_out_r - large_in_r)*1e9
let large_fall = (large_out_f - large_in_f)*1e9
let diff_rise = abs(small_rise - large_rise)
let diff_fall = abs(small_fall - large_fall)
let worst = diff_rise
if diff_fall gt diff_rise
  let worst = diff_fall
end
let power_uw = supply_current*vdd_now*1e6/2
echo "delay_80mv_rise_ns = $&small_rise"
echo "delay_80mv_fall_ns = $&small_fall"
echo "delay_160mv_rise_ns = $&large_rise"
echo "delay_160mv_fall_ns = $&large_fall"
echo "delay_difference_ns = $&worst"
let clean_delay = (small_clean_f - small_out_f)*1e9
echo "clean_delay_ns = $&clean_delay"
echo "power_each_uw = $&power_uw"
.endc
.end
