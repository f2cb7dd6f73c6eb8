# Follower output device near triode at the reset level

The follower's NMOS output device has the pin voltage across it, so the bottom of the used range sets its headroom. Sized 4u/2u for 4 uA, it kept 41 mV above its saturation voltage at 0.18 V at ss_cold and 45 mV at the ff_hot reset level, against the 50 mV that every saturated device keeps. At 16u/2u, with the mirror widened to the same current density, it keeps about 70 mV at ss_cold and 80 mV at ff_hot, and the loop's phase margin rose from 56 to 68 deg at ff_hot.
