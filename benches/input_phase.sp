input_phase: phase of the excitation path at the channel pins and at the stage outputs

* Supply ramp and bias current
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
ibias vdd ibias dc 10u pwl(0 0 1u 10u)
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Corner supply, for the operating point's check
vcorner corner_supply 0 {vdd}
rcorner corner_supply 0 1meg

* Excitation common mode
* Return the excitation at a copy of vcm, as the system's driver does.
evcm vcm_return 0 vcm 0 1

* Excitation, 100 uA into sense_p
* Add 5 uA of DC, so each comparator settles at a rail and its rectifier
* holds the stage's load at one polarity, as in the gain bench. That leaves
* 2 mV across the sense pins.
iexcitation vcm_return sense_p dc 5u ac 100u

* Sense resistor, drawn as in the macro
xrsense sense_p sense_n vss rppd w=10u l=15.13u b=0

* Reference load
rload_top sense_n load_top 1m
rload_series load_top load_mid 200
rload_shunt load_mid vcm_return 5k
cload_shunt load_mid vcm_return 45n

* Sensing electrodes
relectrode_p_series load_top electrode_p 500
relectrode_p_leak electrode_p zin_p 100k
celectrode_p electrode_p zin_p 10n
relectrode_n_series vcm_return electrode_n 500
relectrode_n_leak electrode_n zin_n 100k
celectrode_n electrode_n zin_n 10n

* Test muxes, test low
vtest test 0 dc 0
xmux_u zin_p zin_n vcm test vdd vss test_mux
xmux_s sense_p sense_n vcm test vdd vss test_mux

* Unknown channel with its loads
* Hold the trim at mid-scale (32) with test low.
xunknown zin_p zin_n unknown_p unknown_n cm_ia nbias pbias vdd vss ia
xunknown_comparator unknown_p unknown_n unknown_out unknown_outb unknown_clean vdd vss vss vss vss vss vss
+ nbias pbias vdd vss comparator
xunknown_rectifier unknown_p unknown_n unknown_out unknown_outb mag_p mag_n vdd vss rectifier

* Sense channel with its loads
xsense sense_p sense_n amp_sense_p amp_sense_n cm_ia nbias pbias vdd vss ia
xsense_comparator amp_sense_p amp_sense_n sense_out sense_outb sense_clean vdd vss vss vss vss vss vss
+ nbias pbias vdd vss comparator
xsense_rectifier amp_sense_p amp_sense_n sense_out sense_outb magref_p magref_n vdd vss rectifier

.option method=gear reltol=1e-4
.control
set num_threads=1

* Operating point
* Compare the supply with the corner's value, because a failed operating point
* falls back to a transient one with the ramp at 0 V.
op
set measured = ( supply_error_v cm_error_v unknown_rail sense_rail )
foreach name $measured
  let $name = 1e99
end
let supply_error_v = abs(v(vdd) - v(corner_supply))
let cm_error_v = max(abs((v(unknown_p) + v(unknown_n))/2 - v(cm_ia)), abs((v(amp_sense_p) + v(amp_sense_n))/2 - v(cm_ia)))
let unknown_rail = abs(v(unknown_out) - v(unknown_outb))/v(corner_supply)
let sense_rail = abs(v(sense_out) - v(sense_outb))/v(corner_supply)
foreach name $measured
  if $name ge 1e98
    echo "error: $name could not be measured"
    quit 1
  end
end
let cm_error_mv = 1e3*cm_error_v
echo "output_cm_error_mv = $&cm_error_mv"
if supply_error_v gt 1e-3
  echo "error: the operating point did not reach the supply"
  quit 1
end
if cm_error_v ge 0.1
  echo "error: an output common mode is lost"
  quit 1
end
if unknown_rail lt 0.9
  echo "error: the unknown comparator is not at a rail"
  quit 1
end
if sense_rail lt 0.9
  echo "error: the sense comparator is not at a rail"
  quit 1
end

* Load's element values
let load_series = @rload_series[resistance]
let load_shunt = @rload_shunt[resistance]
let load_cap = @cload_shunt[capacitance]
set load_values = ( $&load_series $&load_shunt $&load_cap )

* Phases at 1 MHz and 50 kHz
* Take each phase difference from a ratio, so no phase wraps. Carry the results
* out of each analysis as text, preset to 1e99.
set load_1meg = 1e99
set pin_1meg = 1e99
set stage_1meg = 1e99
ac lin 1 1e6 1e6
let load_phase_deg = 1e99
let pin_phase_deg = 1e99
let stage_phase_deg = 1e99
let omega = 2*pi*real(frequency)
let load_z = $load_values[1] + $load_values[2]/(1 + j(omega*$load_values[2]*$load_values[3]))
let load_phase_deg = 180/pi*ph(load_z)
let pin_ratio = (v(zin_p) - v(zin_n))/(v(sense_p) - v(sense_n))
let stage_ratio = (v(unknown_p) - v(unknown_n))/(v(amp_sense_p) - v(amp_sense_n))
let pin_phase_deg = 180/pi*ph(pin_ratio) - load_phase_deg
let stage_phase_deg = 180/pi*ph(stage_ratio) - load_phase_deg
set load_1meg = "$&load_phase_deg"
set pin_1meg = "$&pin_phase_deg"
set stage_1meg = "$&stage_phase_deg"

set load_50k = 1e99
set pin_50k = 1e99
set stage_50k = 1e99
ac lin 1 50e3 50e3
let load_phase_deg = 1e99
let pin_phase_deg = 1e99
let stage_phase_deg = 1e99
let omega = 2*pi*real(frequency)
let load_z = $load_values[1] + $load_values[2]/(1 + j(omega*$load_values[2]*$load_values[3]))
let load_phase_deg = 180/pi*ph(load_z)
let pin_ratio = (v(zin_p) - v(zin_n))/(v(sense_p) - v(sense_n))
let stage_ratio = (v(unknown_p) - v(unknown_n))/(v(amp_sense_p) - v(amp_sense_n))
let pin_phase_deg = 180/pi*ph(pin_ratio) - load_phase_deg
let stage_phase_deg = 180/pi*ph(stage_ratio) - load_phase_deg
set load_50k = "$&load_phase_deg"
set pin_50k = "$&pin_phase_deg"
set stage_50k = "$&stage_phase_deg"

* Refuse any result that could not be evaluated
set measured = ( load_phase_1meg_deg pin_phase_signed_deg stage_phase_signed_deg load_phase_50k_deg pin_phase_signed_50k_deg stage_phase_signed_50k_deg )
foreach name $measured
  let $name = 1e99
end
let load_phase_1meg_deg = $load_1meg
let pin_phase_signed_deg = $pin_1meg
let stage_phase_signed_deg = $stage_1meg
let load_phase_50k_deg = $load_50k
let pin_phase_signed_50k_deg = $pin_50k
let stage_phase_signed_50k_deg = $stage_50k
foreach name $measured
  if abs($name) ge 1e98
    echo "error: $name could not be measured"
    quit 1
  end
end

* Results, each phase error also as a magnitude
let pin_phase_error_deg = abs(pin_phase_signed_deg)
let stage_phase_error_deg = abs(stage_phase_signed_deg)
let pin_phase_error_50k_deg = abs(pin_phase_signed_50k_deg)
let stage_phase_error_50k_deg = abs(stage_phase_signed_50k_deg)
echo "load_phase_1meg_deg = $&load_phase_1meg_deg"
echo "pin_phase_signed_deg = $&pin_phase_signed_deg"
echo "stage_phase_signed_deg = $&stage_phase_signed_deg"
echo "pin_phase_error_deg = $&pin_phase_error_deg"
echo "stage_phase_error_deg = $&stage_phase_error_deg"
echo "load_phase_50k_deg = $&load_phase_50k_deg"
echo "pin_phase_signed_50k_deg = $&pin_phase_signed_50k_deg"
echo "stage_phase_signed_50k_deg = $&stage_phase_signed_50k_deg"
echo "pin_phase_error_50k_deg = $&pin_phase_error_50k_deg"
echo "stage_phase_error_50k_deg = $&stage_phase_error_50k_deg"
rusage all
.endc
.end
