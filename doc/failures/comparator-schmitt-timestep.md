# Clean path snapped and stopped the simulator

The clean copy of the sense comparator came from a starved inverter and a Schmitt trigger. The whole-circuit transient stopped with a too small time step at its edges, first at 6.73 us in the function deck. Wiring capacitance of 2 fF and then 10 fF on the trigger's inner nodes only moved the stop, because nothing bounded the trigger's snap at its trip point. With its two feedback devices removed the same deck ran on at half the Newton iterations a point.

The clean copy now comes from stage 2 through a pair with a cross-coupled PMOS load. Its 5 uA tail and 24 fF on each load node bound the regeneration to about 0.2 V/ns, and mirrors of the two diode loads give a rail-to-rail output for two inverters. The hysteresis measured 7.5 mV at tt, 6.5 mV at ss_cold and 10.5 mV at ff_hot at the comparator input, which is 1.6 to 2.6 mV at the channel input against a noise of 0.14 to 0.18 mV rms (hysteresis bench, a slow triangle on one comparator, signoff sim at each corner, schematic).
