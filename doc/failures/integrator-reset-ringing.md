# Integrator reset source that rang

The first reset source was a copy of the vint follower amplifier driving the reset level from the 2 uA divider. With the 20 pF integrating capacitor behind the T switch's few kohm, its loop rang. At tt the integral fell from 0.404 V to 0.180 V within 0.5 us of rst rising, 20 mV below the level, and was still 5.3 mV off after 1 us. The capacitor pulled the Miller amplifier's output pole down near its crossover. The level is now held by the 2 uA rhigh divider alone, and an rppd divider of the same ratio and 4 kohm Thevenin is switched onto it while rst is high. With the widened T switch the reset settles with a single time constant of 80 to 130 ns, and the integral lies within 0.08 mV of the level after a 1 us rst at every corner. A 2.5 kohm divider settled faster, but the integrator then drew 89 uW at tt while rst was high, against 60 uW now.
