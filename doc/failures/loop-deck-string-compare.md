# Follower loop cases that never changed

The first follower section of the loop deck chose its cases with `if $reader eq connected`. ngspice's control language compares numbers only, so the test was always false and all four cases ran with the sampling capacitor removed and at the same input, printing one margin four times. The deck now loops directly over the input levels and capacitor values. The stage's check that the loop phase is near zero at 1 kHz also refused the follower, whose dominant pole sits near 3 kHz, so the follower's sweep starts at 10 Hz.
