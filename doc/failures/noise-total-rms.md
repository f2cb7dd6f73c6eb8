# Noise bench read 6 mV of input noise

The first noise bench printed 6.2 mV rms at the channel input, twenty times the estimate, although the output density at 1 MHz matched the stage's 66 nV per root hertz. The deck took the square root of onoise_total, but ngspice already gives the integrated noise as an rms value. The bench now reads it directly and prints 0.15 mV rms at tt. The 50 kHz window deck had the same slip in sizing its seeded noise and was mended with it.
