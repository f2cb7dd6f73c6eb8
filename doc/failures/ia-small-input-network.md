# Instrumentation stage: shrinking the input network

The input network was cut to 1 um rppd units, smaller lead capacitors and a 64 um / 0.75 um input pair. Four failures were met on the way, each in the scratch operating point and loop runs.

The open-loop gain fell to 51.0 dB at tt with the small pair alone. The pair's drain conductance (60 to 100 uS, mostly drain-induced barrier lowering) sits on the fold node, so part of the signal current stays there instead of entering the PMOS cascode. An NMOS cascode on each input device, biased from the tail through a replica and a 25 kohm rppd drop, removes that conductance. With the pair at 112 uA the gain is 52.2 to 53.6 dB.

At ss_cold the tail kept only 26 to 42 mV above its saturation voltage, because a 0.75 um pair needs more gate voltage than the old 1.5 um one while the input common mode stays at 0.56 V. The tail now mirrors a local diode at half the nbias unit's density, which lowers its Vdsat from 0.14 to 0.12 V and leaves 63 mV.

With the top sources at 11 x pbias the common-mode error pair ran out of range at ff_hot, and the outputs sat 90 to 200 mV below cm_ia. The tail's current moves by 30 uA from ss_cold to ff_hot with its Vds, while the top sources follow pbias. The top sources are now 10 x pbias and the error pair's tail is 40 uA. A larger mirror ratio into the cmfb sources centred the share better but cut the common-mode margin to 33 degrees, so it was not kept.

With 75 fF lead capacitors (0.30 pF across Rin) the channel's input noise rose from 152 to 275 uV rms. A unit's distributed capacitance only falls to 0.31 of its 2 um value, because part of it is perimeter, so the feedback factor dipped to 0.05 near 10 MHz and the resistors' noise was no longer filtered above 1.3 MHz. The lead capacitors are now 92 fF, the 2 um design's ratio to a unit's capacitance, and the output compensation is 0.8 pF. The noise is 229 uV rms. Rin carries 0.37 pF a side instead of 0.30 pF.

The note on the input network phase at the pins takes the network further, to 0.5 um units, 38 fF lead capacitors and a 64 um / 0.5 um pair, because 0.37 pF a side still missed the input_phase row.
