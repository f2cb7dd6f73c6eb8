# Stages swung while the coupling network's switches held cm_ia

The coupling network's first settling switches tied each comparator input straight to cm_ia through a minimum transmission gate of about 35 kohm. While test was high, both stages' output common mode swung by about 250 mV at near 1 MHz, the comparator inputs by 65 mV, and the capacitors held a random state when test fell. The held code then moved the channel by up to 1.1 mV between a read 6 us after test fell and one 400 us later, as the state decayed with the network's 56 us. The loop ran from each stage's output through the 10 pF capacitors and the switches into cm_ia, which is also the stages' common-mode reference and has 10 kohm of source impedance. The loop bench with test high, which holds one stage and no second one on the same node, showed 87 degrees of common-mode margin. With the switches returned to an ideal source the swing stopped. The switches now short the two comparator inputs together, which settles the difference within 0.2 us, and tie each to cm_ia through 100 kohm, which settles the common mode with about 2 us and weakens the loop until it no longer swings. A deck holds test high for 8 us after its supply ramp before it relies on the network.
