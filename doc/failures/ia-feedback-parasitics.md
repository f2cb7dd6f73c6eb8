# Instrumentation stage: rppd capacitance in the feedback arms

The first network used one 100 kohm rppd unit for Rin, four in series for Rf and a single lead capacitor across Rf. Its gain at 1 MHz was 3.81 at ss_cold, 3.94 at tt and 4.03 at ff_hot with an ideal amplifier, and the differential loop kept only 15 to 35 degrees of phase margin with a crossover near 5 MHz.

Each 2 um wide, 100 kohm rppd unit carries about 89 fF at each end, so Rf is an RC line of about 0.7 pF that rolls off near 1 MHz. One lead capacitor cannot both flatten the gain and hold up the feedback factor against that line.

Rin is now four copies of the Rf arm (four units in series with a 0.3 pF cap_cmim across them) in parallel. The input and feedback admittances then keep a ratio of exactly 4 at every frequency and corner, and the lead capacitors set the feedback factor above the crossover. The gain at 1 MHz is within 0.2% of 4 and the differential margin is above 90 degrees. The cost is 20 units per side, and an input admittance that is no longer purely resistive at 1 MHz.
