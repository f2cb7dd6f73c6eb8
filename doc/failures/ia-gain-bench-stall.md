# Instrumentation stage: gain bench stalls with the real comparators

The first gain bench ran the stage with its real comparators and rectifiers in a 3 us transient. At ss_cold it stopped with "Timestep too small ... trouble with node ibias" near 1.55 us, when the comparators first toggled, and at tt it took 1051 CPU seconds. A pin capacitance on ibias, a 1 ns step limit, rshunt and a plain resistor in the bias block did not help.

The stall came from the comparator's Schmitt trigger, whose inner nodes had no capacitance (see the note on the whole-circuit transient). The gain bench now ramps the supply with 2 mV held across the inputs, so each comparator sits at a rail and its rectifier holds the stage's load at one polarity, and takes the 1 MHz gain from an AC analysis at that point. It runs in seconds at every corner. Its first AC version read a gain of 0.13, because the supply source had no DC value and the AC operating point was taken with the supply at 0 V.
