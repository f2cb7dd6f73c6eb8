# Magnitude low at ss_cold

The function deck read the reference load's 200.0 ohm as 194.6 ohm at tt and as 187.7 ohm at ss_cold, a 6.2% error against the 5% limit (schematic, run folders build/s/fn_clean). The locked function_magnitude row judges only tt, so CI passes, but the macro misses its magnitude at the slow corner.

The deck turns the rectifiers' mean difference into ohms with the stage's nominal gain of 4 and the ideal full-wave factor of pi/2. At ss_cold the stages' gain is 3.977, 0.6% low, so most of the 6.2% comes after the stages, in the rectifiers and their low-pass, whose conversion falls as the devices slow and the supply drops to 1.08 V. It was not traced further.

Next, run the rectifier alone at tt and ss_cold with a 160 mV sine at 1 MHz and compare its output with the ideal mean, then trim the rectifier's bias or add a reference rectifier whose DC the magnitude is read against, so that the conversion's corner dependence cancels.
