# Integrator code 1 current too high

At 50 kHz with code 1, Vref read 0.51 V at tt and 0.66 V at ff_hot against 0.40 V at code 20. The least bit was a single 1 um cell, 28% above its weight from the narrow-width shift, and the four off bit switches leaked into the tail at zero Vgs. The least bit is now a stack of two 1.7 um cells, and an unused bit's current is dumped to vss, so its bit switch sits at a negative Vgs. Vref at code 1 is now 0.41 V at tt.
