window_50k: window length at 50 kHz with seeded noise sized from .noise
* The sense channel and the sequencer alone: the window counter is clocked by
* s_clean, so the rest of the macro does not bear on the window's length.
.include $ROOT/benches/sequencer_rtl.inc

* Supply from a ramp
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vground vss 0 0
iibias 0 ibias dc 10u

* Sense channel
xbias ibias vcm cm_ia nbias pbias vdd vss bias
xrsense sense_p sense_n vss rppd w=10u l=15.13u b=0
xmux sense_p sense_n vcm test vdd vss test_mux
xia sense_p sense_n amp_p amp_n cm_ia nbias pbias vdd vss ia
xcomparator amp_p amp_n s sb s_clean vdd vss vss vss vss vss test nbias pbias vdd vss comparator
xrect amp_p amp_n s sb mag_p mag_n vdd vss rectifier
xsequencer s_clean s s rst sel gated gatedb done vdd vss sequencer
vtest test 0 dc 0
vsel sel 0 dc 0
vrst rst_level 0 pwl(0 1 25u 1 25.001u 0)
brst rst 0 v = v(rst_level)*v(vdd)

* Excitation at 50 kHz, returned at a copy of vcm
evcm vcm_return 0 vcm 0 1
iexcitation vcm_return sense_p dc 0 ac 1 sin(0 100u 50k 0 0 0)
rsense_return sense_n vcm_return 1m

* Seeded noise across the sense resistor
* Scale a unit Gaussian sequence by a source that the deck sets from .noise.
* Smooth the held sequence with a 25 ns time constant, so the noise current
* has no steps for the comparator to amplify at a crossing. The smoothed
* sequence keeps 0.7385 of its rms, which the scale restores.
vunit_noise unit_held 0 dc 0 trrandom(2 50n 0 1 0)
rnoise_smooth unit_held unit_noise 25k
cnoise_smooth unit_noise 0 1p
vnoise_scale noise_scale 0 dc 0
bnoise vcm_return sense_p i = v(noise_scale)*v(unit_noise)/0.7385

.option method=gear reltol=1e-4
.control
set num_threads=1
* Keep trtol at 7, because the sequencer's XSPICE bridges would lower it to 1.
set xtrtol=7

* Size the noise
* Refer the channel's output noise, up to 10 MHz, to a current in parallel with the excitation.
noise v(amp_p, amp_n) iexcitation dec 20 1k 10meg
setplot noise2
* ngspice gives the integrated noise as an rms value already.
let reading = inoise_total
set noise_current_value = "$&reading"
setplot const
let noise_current_na = 1e9*$noise_current_value
let noise_at_input_uv = 400e6*$noise_current_value
echo "noise_current_na = $&noise_current_na"
echo "noise_at_input_uv = $&noise_at_input_uv"
alter vnoise_scale dc = $noise_current_value

* Count one window
save v(s) v(s_clean) v(xsequencer.window) v(done) v(vdd)
tran 50n 365u
let half = v(vdd)[length(time) - 1]/2
let window_open = -1
let window_close = -1
meas tran window_open when v(xsequencer.window)=half rise=1
meas tran window_close when v(xsequencer.window)=half fall=1
if (window_open lt 0) | (window_close lt 0)
  echo "error: the window did not open and close"
  quit 1
end
let window_periods = (window_close - window_open)*50e3
echo "window_periods = $&window_periods"

* Count raw and clean rising edges inside the window
* Count them on the saved points, because a meas for an edge that is not
* there fails.
let count = length(time)
let inside = (time gt window_open) & (time le window_close)
let raw_high = v(s) gt half
let clean_high = v(s_clean) gt half
let raw_rises = raw_high[1,count-1]*(1 - raw_high[0,count-2])*inside[1,count-1]
let clean_rises = clean_high[1,count-1]*(1 - clean_high[0,count-2])*inside[1,count-1]
let raw_edges = floor(mean(raw_rises)*(count - 1) + 0.5)
let clean_edges = floor(mean(clean_rises)*(count - 1) + 0.5)
echo "raw_rising_edges = $&raw_edges"
echo "clean_rising_edges = $&clean_edges"
rusage all
.endc
.end
