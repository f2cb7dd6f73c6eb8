Channel offset, trim search and step

* Supply and bias
vsup vdd 0 pwl(0 0 1u {vdd})
vgnd vss 0 0
iref vss ibias 10u
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Corner supply, read once before the trim condition replaces it
vcorner corner_vdd 0 {vdd}
rcorner corner_vdd 0 1meg

* Trim pins and test
vtu5 tu5 0 0
vtu4 tu4 0 0
vtu3 tu3 0 0
vtu2 tu2 0 0
vtu1 tu1 0 0
vtu0 tu0 0 0
vts5 ts5 0 0
vts4 ts4 0 0
vts3 ts3 0 0
vts2 ts2 0 0
vts1 ts1 0 0
vts0 ts0 0 0
vtest test 0 0

* Differential drive of each channel around vcm
* The sense drive adds vds to vdu, so one sweep of vdu finds both switching points.
vdu u_drive_p vcm dc 0
eun u_drive_n vcm u_drive_p vcm -1
es s_mid vcm u_drive_p vcm 1
vds s_drive_p s_mid dc 0
esn s_drive_n vcm s_drive_p vcm -1
rsrc_up u_drive_p zin_p 100
rsrc_un u_drive_n zin_n 100
rsrc_sp s_drive_p sense_p 100
rsrc_sn s_drive_n sense_n 100

* Channels
xmux_u zin_p zin_n vcm test vdd vss test_mux
xmux_s sense_p sense_n vcm test vdd vss test_mux
xia_u zin_p zin_n amp_u_p amp_u_n cm_ia nbias pbias vdd vss ia
xia_s sense_p sense_n amp_s_p amp_s_n cm_ia nbias pbias vdd vss ia
.include $ROOT/circuits/comparator_pair.spice
xpair amp_u_p amp_u_n amp_s_p amp_s_n u ub u_clean s sb s_clean
+ tu5 tu4 tu3 tu2 tu1 tu0 ts5 ts4 ts3 ts2 ts1 ts0 test nbias pbias vdd vss comparator_pair

* Next-stage loads
cload_u u vss 20f
cload_ub ub vss 20f
cload_s s vss 20f
cload_sb sb vss 20f

.option method=gear reltol=1e-4
.save v(u) v(s) v(vdd) v(corner_vdd) v(nbias) v(vcm) v(u_drive_p) v(s_drive_p) v(s_mid) v(xpair.xu.step_hi) v(xpair.xu.step_lo)

.control
set num_threads=1

* Start from the supply ramp
tran 5n 1.2u

* Keep the corner's temperature and supply
set corner_temp = $temp
op
let corner_supply = v(corner_vdd)
set corner_vdd = $&corner_supply
echo "corner temperature $corner_temp, supply $corner_vdd"

* Trim condition, 27 C and 1.2 V
option temp=27
alter vsup dc = 1.2
set vv = 1.2
set mid = 0.6
op
let nbias_trim = v(nbias)*1000
let stepv_trim = (v(xpair.xu.step_hi) - v(xpair.xu.step_lo))*1000
echo "nbias_trim_mv = $&nbias_trim"
echo "step_drop_trim_mv = $&stepv_trim"

* Six-step search with test high and both inputs tied
* Set each bit, and keep it only while the comparator reads low.
alter vtest dc = 1.2
alter vdu dc = 0
alter vds dc = 0
set code_u = 0
set code_s = 0
foreach bit 5 4 3 2 1 0
  alter vtu$bit dc = 1.2
  alter vts$bit dc = 1.2
  op
  let weight = 2^$bit
  if v(u) gt $mid
    alter vtu$bit dc = 0
  else
    let sum = $code_u + weight
    set code_u = $&sum
  end
  if v(s) gt $mid
    alter vts$bit dc = 0
  else
    let sum = $code_s + weight
    set code_s = $&sum
  end
  echo "bit $bit: codes $code_u $code_s"
end
alter vtest dc = 0
echo "code_u = $code_u"
echo "code_s = $code_s"

* Offset measurements
* Phase 1 code 32, 2 held code, 3 held code through the electrodes, all at 27 C and 1.2 V.
* Phase 4 held code, 5 to 8 codes 0, 63, 31 and 32, all at the corner's own temperature and supply.
* Each phase sweeps both channels coarsely in 0.25 mV steps, then each one in
* 12.5 uV steps within 0.6 mV and in 1.25 uV steps within 25 uV. The wide middle window is
* kept because a coarse point that fails to converge can misplace the coarse
* crossing by a step or two.
* The offset is minus the switching point, so a higher code gives a higher offset.
foreach phase 1 2 3 4 5 6 7 8
  if $phase = 4
    option temp=$corner_temp
    alter vsup dc = $corner_vdd
    set vv = $corner_vdd
    let half = $corner_vdd/2
    set mid = $&half
    op
    let nbias_corner = v(nbias)*1000
    let stepv_corner = (v(xpair.xu.step_hi) - v(xpair.xu.step_lo))*1000
    echo "nbias_corner_mv = $&nbias_corner"
    echo "step_drop_corner_mv = $&stepv_corner"
  end
  set apply_u = $code_u
  set apply_s = $code_s
  if $phase = 1
    set apply_u = 32
    set apply_s = 32
  end
  if $phase = 5
    set apply_u = 0
    set apply_s = 0
  end
  if $phase = 6
    set apply_u = 63
    set apply_s = 63
  end
  if $phase = 7
    set apply_u = 31
    set apply_s = 31
  end
  if $phase = 8
    set apply_u = 32
    set apply_s = 32
  end
  foreach bit 5 4 3 2 1 0
    let level = (floor($apply_u/2^$bit) - 2*floor($apply_u/2^($bit+1)))*$vv
    alter vtu$bit dc = level
    let level = (floor($apply_s/2^$bit) - 2*floor($apply_s/2^($bit+1)))*$vv
    alter vts$bit dc = level
  end
  if $phase = 3
    alter rsrc_up = 100.5k
    alter rsrc_un = 100.5k
  end
  dc vdu -0.015 0.015 0.00025
  let drive = v(u_drive_p) - v(vcm)
  let coarse_u = 1
  let coarse_s = 1
  meas dc coarse_u find drive when v(u)=$mid
  meas dc coarse_s find drive when v(s)=$mid
  if abs(coarse_u) gt 0.0149 | abs(coarse_s) gt 0.0149
    echo "error: a switching point lies outside the sweep in phase $phase"
    quit 1
  end
  set centre_u = $&coarse_u
  set centre_s = $&coarse_s
  let lo = $centre_u - 0.0006
  let hi = $centre_u + 0.0006
  dc vdu $&lo $&hi 0.0000125
  let drive = v(u_drive_p) - v(vcm)
  let fine = 1
  meas dc fine find drive when v(u)=$mid
  if abs(fine - $centre_u) gt 0.0006
    echo "error: the fine sweep of the unknown channel missed in phase $phase"
    quit 1
  end
  set near_u = $&fine
  let lo = $near_u - 0.000025
  let hi = $near_u + 0.000025
  dc vdu $&lo $&hi 0.00000125
  let drive = v(u_drive_p) - v(vcm)
  let fine = 1
  meas dc fine find drive when v(u)=$mid
  if abs(fine - $near_u) gt 0.000025
    echo "error: the last sweep of the unknown channel missed in phase $phase"
    quit 1
  end
  let offset_u = -2*fine*1000
  set offset_u_$phase = $&offset_u
  echo "phase $phase unknown channel at code $apply_u: $&offset_u mV"
  alter vdu dc = 0
  let lo = $centre_s - 0.0006
  let hi = $centre_s + 0.0006
  dc vds $&lo $&hi 0.0000125
  let drive = v(s_drive_p) - v(s_mid)
  let fine = 1
  meas dc fine find drive when v(s)=$mid
  if abs(fine - $centre_s) gt 0.0006
    echo "error: the fine sweep of the sense channel missed in phase $phase"
    quit 1
  end
  set near_s = $&fine
  let lo = $near_s - 0.000025
  let hi = $near_s + 0.000025
  dc vds $&lo $&hi 0.00000125
  let drive = v(s_drive_p) - v(s_mid)
  let fine = 1
  meas dc fine find drive when v(s)=$mid
  if abs(fine - $near_s) gt 0.000025
    echo "error: the last sweep of the sense channel missed in phase $phase"
    quit 1
  end
  let offset_s = -2*fine*1000
  set offset_s_$phase = $&offset_s
  echo "phase $phase sense channel at code $apply_s: $&offset_s mV"
  alter vds dc = 0
  if $phase = 3
    alter rsrc_up = 100
    alter rsrc_un = 100
  end
end

* Figures, rounded to 0.1 uV
let untrimmed = floor($offset_u_1*1e4+0.5)/1e4
let untrimmed_sense = floor($offset_s_1*1e4+0.5)/1e4
let trimmed_u = floor(abs($offset_u_2)*1e4+0.5)/1e4
let trimmed_s = floor(abs($offset_s_2)*1e4+0.5)/1e4
let drift_u = floor(($offset_u_4 - $offset_u_2)*1e4+0.5)/1e4
let drift_s = floor(($offset_s_4 - $offset_s_2)*1e4+0.5)/1e4
let step_mean_u = floor(($offset_u_6 - $offset_u_5)/63*1e4+0.5)/1e4
let step_mean_s = floor(($offset_s_6 - $offset_s_5)/63*1e4+0.5)/1e4
let step_carry_u = floor(($offset_u_8 - $offset_u_7)*1e4+0.5)/1e4
let step_carry_s = floor(($offset_s_8 - $offset_s_7)*1e4+0.5)/1e4
let electrode_shift = floor(($offset_u_3 - $offset_u_2)*1e4+0.5)/1e4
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
echo "code_u = $code_u"
echo "code_s = $code_s"
echo "electrode_shift_mv = $&electrode_shift"
.endc
.end
