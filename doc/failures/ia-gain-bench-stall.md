# Instrumentation stage: gain bench stalls with the real comparators

The gain bench stops at ss_cold with "Timestep too small ... trouble with node ibias" near 1.55 us, when the comparators first toggle. It fails the same way with a 1 pF pin capacitance or a 100 Mohm Norton resistance on ibias, with a 1 ns step limit, with rshunt, and with the bias block's 300 ohm rppd replaced by a plain resistor.

With each comparator replaced by its input pair alone (w=4u l=0.5u, 40 uA tail) and the rectifiers held straight, the same deck finishes in 3 s at ss_cold with a gain of 3.992. The stall therefore comes from the comparator's switching at ss_cold, and the node named in the message is not where it starts. The cause is not found yet, so the ss_cold gain row stays unmeasured on the real loads.

The real comparators also make the bench slow. Each toggle costs some thousand time steps at about 60 ms each, so the deck holds a single settled period (2 to 3 us). It still took 1051 CPU seconds at tt, and at ff_hot it had not finished after the 30 minute limit. With the input-pair stand-in the gain is 4.007 at tt and 4.001 at ff_hot, against 4.013 at tt on the real loads.
