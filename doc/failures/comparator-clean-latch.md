# Comparator clean latch oscillated at ff_hot

The first clean path held out in a transparent latch that an XNOR of clean and its 250 ns delayed copy closed after each edge. At ff_hot, while the supply ramped through about 0.7 V, the latch's input gate and its keeper fought and the hold node sat near mid-supply, so clean, the XNOR and the latch formed a relaxation loop with a period of about 8 ns. The delay bench slowed from 3 to over 28 CPU minutes. The loop was removed. Clean now comes from the same starved inverter and 150 fF ramp followed by a Schmitt trigger, which swallows chatter shorter than the ramp time without any feedback around the gate.
