# Bias lines collapse through a zero-ohm link

The first integrator hold run printed 203 pA at ff_hot because nbias sat at -28 mV and the range current was off. The bias block linked the ibias pin to the nbias line through a zero-ohm resistor, which ngspice sets to 1e-12 ohm and which left the node unsolved. The link is now a 300 ohm rppd, which also isolates the pin from the line, and nbias sits at its diode voltage at every corner.
