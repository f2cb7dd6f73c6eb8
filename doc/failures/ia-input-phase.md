# Instrumentation stage: input network phase at the pins

The input_phase bench drives the reference load and the sense resistor with 100 uA at 1 MHz, reaches the unknown channel through the electrodes and reads the pins' phase difference against the load's own phase. The row allows 0.10 deg. The first cut's network (2 um units, 1.2 pF of lead capacitance across Rin) read 0.66 to 0.70 deg over the corners, and the network of 1 um units and 92 fF lead capacitors reads 0.22 to 0.23 deg, so the row is still missed.

Each stage's input looks like 0.64 pF a side at 1 MHz, of which 0.37 pF is the lead capacitors across Rin and about 0.27 pF is the rppd units' distributed capacitance seen from the input end. The unknown pins are driven through about 1 kohm of electrodes, the sense pins through 400 ohm, so the same input admittance shifts the two channels by different phases. The error scales with that capacitance at about 0.31 to 0.36 deg per pF a side.

The units' distributed capacitance alone gives about 0.1 deg, so the row cannot be met by the lead capacitors alone. Smaller lead capacitors also cost noise (see the note on shrinking the input network). Meeting 0.10 deg needs a higher input resistance or narrower units, which the specification's gain accuracy and the units' matching constrain.

At 50 kHz the error is 0.18 to 0.22 deg, set by the electrodes' 10 nF against the stages' 200 kohm differential input resistance. It was 0.15 to 0.19 deg with the first cut, whose larger input capacitance cancelled part of it.
