Rectifier settling in the function deck's window
* The rectifier alone, driven as the unknown stage drives it in the function
* deck. An 80 mV peak differential sine at 1 MHz sits on the stage's output
* common mode and starts at a peak at 5.25 us, where that deck's excitation
* starts. An in-phase square drives ctl and ctlb through kit inverters. Each
* output pin carries 1 pF, the largest load of the Pins section.

* Supply
vsupply vdd 0 dc {vdd}
vground vss 0 0

* Stage output
* Sit on cm_ia, VDD/2 + 0.1 V, the stages' output common mode.
.param amplitude=80m frequency=1meg start=5.25u
.csparam amplitude={amplitude}
bcommon common 0 v = v(vdd)/2 + 0.1
vstart start_level 0 pwl(0 0 {start} 0 {start+1n} 1)
bdrive_p in_p 0 v = v(common) + 0.5*amplitude*v(start_level)*sin(2*pi*frequency*time)
bdrive_n in_n 0 v = v(common) - 0.5*amplitude*v(start_level)*sin(2*pi*frequency*time)

* Control
* ctl is high while in_p is above in_n, from the start on, and holds high
* before it. Ideal 100 ps edges centred on the sine's crossings drive 1 kohm
* into a kit inverter for each line. Delay the complementary source by 1 ps,
* because two sources that break at the same instant can stop ngspice.
.param edge=100p first_fall={start + 0.25/frequency - edge/2}
vsourcectl sourcectl 0 pulse(0 {vdd} {first_fall} {edge} {edge} {0.5/frequency - edge} {1/frequency})
vsourcectlb sourcectlb 0 pulse({vdd} 0 {first_fall + 1p} {edge} {edge} {0.5/frequency - edge} {1/frequency})
rdrivectl sourcectl drivectl 1k
rdrivectlb sourcectlb drivectlb 1k
xdriverctl ctl drivectl vdd vss sg13g2_inv_2
xdriverctlb ctlb drivectlb vdd vss sg13g2_inv_2

* Rectifier and pin loads
xdut in_p in_n ctl ctlb out_p out_n vdd vss rectifier
cload_p out_p vss 1p
cload_n out_n vss 1p

* Take at least 100 points a period, so each window's mean is integrated over
* the ripple's whole shape.
.option method=gear reltol=1e-4
.save v(out_p) v(out_n)
.control
set num_threads=1
tran 1n 95.5u 0 10n
.endc
.include $ROOT/benches/rectifier_settling.inc
.control
rusage all
.endc
.end
