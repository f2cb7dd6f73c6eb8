# Integrator reset source that rang

The first reset source was a copy of the vint follower amplifier driving the reset level from the 2 uA divider. With the 20 pF integrating capacitor behind the T switch's few kohm, its loop rang. At tt the integral fell from 0.404 V to 0.180 V within 0.5 us of rst rising, 20 mV below the level, and was still 5.3 mV off after 1 us. A Miller amplifier needs its output pole well above its crossover, and the capacitor put that pole near 0.8 MHz. The level is now held by the 2 uA rhigh divider alone, and an rppd divider of the same ratio and 2.5 kohm Thevenin is switched onto it while rst is high. With the widened T switch the reset settles with a single time constant of 80 to 110 ns, and the integral lies within 0.014 mV of the level after a 1 us rst at every corner.
