Back end phase from XOR and reference windows
.include $ROOT/benches/sequencer_rtl.inc

* Supply ramp, one ammeter per block, bias current
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vsupplyxor vdd vdd_xor 0
vsupplysequencer vdd vdd_sequencer 0
vsupplyintegrator vdd vdd_integrator 0
ibias vdd ibias pwl(0 0 1u 10u)
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Comparator outputs at 1 MHz, u lagging s by 19.4 deg first
* Ideal 100 ps edges drive 1 kohm into a kit inverter for each line, so
* every line has a gate's own edge and drive. clean is a copy of s.
.param period=1u lag={19.4/360*1u} start=0.25u edge=100p
.csparam supply_level={vdd}
.csparam period_length={period}
.csparam start_time={start}
.csparam edge_time={edge}
* Delay the complementary sources by 1 ps, because two sources that break
* at the same instant stop ngspice with a too small timestep at ss_cold.
vsourcesb sourcesb 0 pulse(0 {vdd} {start+1p} {edge} {edge} {period/2-edge} {period})
vsources sources 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
vsourceub sourceub 0 pulse(0 {vdd} {start+lag+1p} {edge} {edge} {period/2-edge} {period})
vsourceu sourceu 0 pulse({vdd} 0 {start+lag} {edge} {edge} {period/2-edge} {period})
rdrives sourcesb drives 1k
rdrivesb sources drivesb 1k
rdriveu sourceub driveu 1k
rdriveub sourceu driveub 1k
rdriveclean sourcesb driveclean 1k
xdrivers s drives vdd vss sg13g2_inv_2
xdriversb sb drivesb vdd vss sg13g2_inv_2
xdriveru u driveu vdd vss sg13g2_inv_2
xdriverub ub driveub vdd vss sg13g2_inv_2
xdriverclean clean driveclean vdd vss sg13g2_inv_2

* Control, XOR window after the first reset, reference after the second
* rst falls 0.25 us before a clean edge; sel changes during the second reset.
* The windows read differences, so the reset need not settle fully.
vcontrolrst controlrst 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0 20.2u 0 20.2001u {vdd} 22u {vdd} 22.0001u 0)
vcontrolsel controlsel 0 pwl(0 0 21u 0 21.0001u {vdd})
rrst controlrst rst 1k
rsel controlsel sel 1k
crst rst 0 5f
csel sel 0 5f

* Range code 20 for 1 MHz
vhigh high 0 pwl(0 0 1u {vdd})
rr4 high r4 1k
rr3 r3 vss 1k
rr2 high r2 1k
rr1 r1 vss 1k
rr0 r0 vss 1k

* Back end
xxor s sb u ub x xb vdd_xor vss xor_pair
xsequencer clean s x rst sel gated gatedb done vdd_sequencer vss sequencer
xintegrator gated gatedb rst r4 r3 r2 r1 r0 vint nbias pbias vdd_integrator vss integrator

* Balance the loads, u gets a copy of the select input that s drives and xb
* a copy of the one that x drives
xloadu loadu u u sel vdd vss sg13g2_mux2_1
xloadxb loadxb xb xb sel vdd vss sg13g2_mux2_1

* Use gear at reltol 1e-4, because trapezoidal integration stops with a
* too small timestep at ss_cold and gear at reltol 1e-3 shifts the phase
* by 0.04 deg.
.option method=gear reltol=1e-4
.save v(vdd) v(vint) v(done) v(gated) v(gatedb) v(x) v(s) v(u) v(clean)
+ i(vsupplyxor) i(vsupplysequencer) i(vsupplyintegrator)
.control
set num_threads=1
* Keep trtol at 7, because the sequencer's XSPICE bridges would lower it to 1
* and multiply the time points.
set xtrtol=7

* First run, both windows at 19.4 deg
tran 10n 39.1u
.endc
.include $ROOT/benches/back_end_readings.inc
.control
rusage all
quit 0
.endc
.end
