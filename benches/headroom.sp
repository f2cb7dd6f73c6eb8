headroom: least Vds - Vdsat over the saturated devices of the whole circuit
.include $ROOT/circuits/comparator_pair.spice
.include $ROOT/circuits/wold_phase.spice
.param range_code=20
.include $ROOT/benches/harness.inc

* Operating point in operation
* Hold a 5 mV differential on both channels, so every comparator output sits at a rail.
vsense_dc sense_p sense_n dc 5m
rsense_return sense_n vcm_return 1m
vunknown_dc unknown_p unknown_n dc 5m
runknown_return unknown_n vcm_return 1m
rsource_p unknown_p zin_p 100
rsource_n zin_n vcm_return 100
vrst rst_level 0 dc 0
vsel sel_level 0 dc 0

.control
set num_threads=1
set width=400
op
echo "device table begins"
show all : ids vds vdss vgs
echo "device table ends"
.endc
.end
