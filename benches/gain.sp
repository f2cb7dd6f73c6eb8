gain: instrumentation stage gain at 1 MHz with its real loads

* Supply ramp and bias current
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
ibias vdd ibias dc 10u pwl(0 0 1u 10u)
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Stimulus, 10 mV differential at 1 MHz
* Each side drives its input through 100 ohm around vcm.
v_signal_p source_p vcm dc 1m ac 5m
v_signal_n source_n vcm dc -1m ac 5m 180
r_unknown_p source_p unknown_in_p 100
r_unknown_n source_n unknown_in_n 100
r_sense_p source_p sense_in_p 100
r_sense_n source_n sense_in_n 100

* Unknown channel with its loads
* Each stage reaches its comparator through the coupling network, with test
* low. Hold the trim at full scale (63), so each comparator sits at a rail at
* the operating point, because the network keeps the inputs' DC from it. Each
* comparator switches its own rectifier.
xunknown unknown_in_p unknown_in_n unknown_p unknown_n cm_ia nbias pbias vdd vss ia
xunknown_coupling unknown_p unknown_n unknown_comparator_p unknown_comparator_n cm_ia vss vdd vss coupling
xunknown_comparator unknown_comparator_p unknown_comparator_n unknown_out unknown_outb unknown_clean
+ vdd vdd vdd vdd vdd vdd vss nbias pbias vdd vss comparator
xunknown_rectifier unknown_p unknown_n unknown_out unknown_outb mag_p mag_n vdd vss rectifier

* Sense channel with its loads
xsense sense_in_p sense_in_n sense_p sense_n cm_ia nbias pbias vdd vss ia
xsense_coupling sense_p sense_n sense_comparator_p sense_comparator_n cm_ia vss vdd vss coupling
xsense_comparator sense_comparator_p sense_comparator_n sense_out sense_outb sense_clean
+ vdd vdd vdd vdd vdd vdd vss nbias pbias vdd vss comparator
xsense_rectifier sense_p sense_n sense_out sense_outb magref_p magref_n vdd vss rectifier

.option method=gear reltol=1e-4
.control
set num_threads=1

* Start from the supply ramp
* Hold 2 mV across the inputs, so each comparator settles at a rail and its
* rectifier holds the stage's load at one polarity, as between edges.
tran 10n 3u
meas tran output_cm_unknown find v(unknown_p) at=3u
meas tran output_cm_sense find v(sense_p) at=3u
meas tran cm_ia_now find v(cm_ia) at=3u
let cm_error = max(abs(output_cm_unknown - cm_ia_now), abs(output_cm_sense - cm_ia_now))
let cm_error_mv = 1e3*cm_error
echo "output_cm_error_mv = $&cm_error_mv"
if cm_error > 0.1
  echo "error: an output common mode is lost"
  quit 1
end

* Gain at 1 MHz from the same operating point
ac lin 1 1meg 1meg
let gain_unknown = mag(v(unknown_p) - v(unknown_n))/mag(v(unknown_in_p) - v(unknown_in_n))
let gain_sense = mag(v(sense_p) - v(sense_n))/mag(v(sense_in_p) - v(sense_in_n))
let phase_difference_deg = 180/pi*(ph(v(unknown_p) - v(unknown_n)) - ph(v(sense_p) - v(sense_n)))
echo "gain = $&gain_unknown"
echo "gain = $&gain_sense"
echo "phase_difference_deg = $&phase_difference_deg"
.endc
.end
