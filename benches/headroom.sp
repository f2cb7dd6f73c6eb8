headroom: least Vds - Vdsat over the biased devices of the whole circuit at balance
.include $ROOT/circuits/comparator_pair.spice
.include $ROOT/circuits/wold_phase.spice
.param range_code=20
.include $ROOT/benches/harness.inc
.include $ROOT/benches/trim_search.inc

* Unknown channel's source, 2 x 100 ohm to vcm
rsource_p zin_p vcm_return 100
rsource_n zin_n vcm_return 100

* Sense channel's return, and no excitation
rsense_return sense_n vcm_return 1m
vrst rst_level 0 dc 1
vsel sel_level 0 dc 0
vread read_level 0 dc 0

.option method=gear reltol=1e-4

.control
set num_threads=1
set width=400

* Balance at the corner
* Hold test high with the searched codes on the trim pins, so each channel's
* inputs are tied and every comparator stage sits within a step of its
* threshold. Take the devices' state at the end of a transient from the
* supply ramp, because an op of the whole circuit, which holds latches, can
* fall back to a transient op.
alter vtrim_mode dc = 1
save v(cmp_u) v(cmp_s)
* Limit the step to 5 ns, as the search does.
tran 50n 8.5u 0 5n
let last = length(time) - 1
let sign_u = v(cmp_u)[last]
let sign_s = v(cmp_s)[last]
echo "balance at 8.5 us: cmp_u $&sign_u V, cmp_s $&sign_s V"
* Device states
* Show each device alone under its full name, because show all cuts names to
* 21 characters. The generated list gives each device its role. Judged are
* mirrors and cascodes on bias lines, the pairs of the first two stages of a
* chain and single amplifying devices, and each must conduct. Diodes must
* conduct too. Logic, switches, the clean path's latch and rail output,
* limiting pairs and the lower segments of stacked devices are left out, and
* scripts/headroom.py gives the reason for each.
echo "device table begins"
.include $ROOT/benches/headroom_devices.inc
echo "device table ends"
rusage all
.endc
.end
