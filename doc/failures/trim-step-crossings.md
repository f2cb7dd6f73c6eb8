# Trim step outside its window at the passive crossings

The offset bench at the four crossings (schematic, without mismatch, run folder build/crossings/offset, codes 31 and 31) reads the trim step at the channel input as the table gives.

| Corner | Transistors, passives, temperature, supply | Mean (mV) | Major carry (mV) |
|---|---|---|---|
| ss_cold_high | ss, wcs, 0 C, 1.32 V | 0.3446 | 0.3365 |
| ff_hot_low | ff, bcs, 85 C, 1.08 V | 0.2874 | 0.2833 |
| ss_fast_passives | ss, bcs, 0 C, 1.08 V | 0.2831 | 0.2773, missed |
| ff_slow_passives | ff, wcs, 85 C, 1.32 V | 0.3504, missed | 0.3442 |

The specification's window is 0.28 to 0.35 mV. At the sign-off corners the last CI run read 0.309 to 0.316 mV at tt, 0.340 to 0.343 mV at ss_cold and 0.287 to 0.289 mV at ff_hot, mean and major carry together.

## Cause

The step is set by the step reference's 10 uA across its 3.9 kohm rppd, about 39 mV of unit drive, and reaches the channel input through the stage's gain and the coupling network's ratio, so it follows rppd. With ss transistors at 0 C it moves from bcs to wcs passives by a ratio of 1.22 (0.2831 against 0.3446 mV), close to the ratio of rppd's 235 and 285 ohm a square. ff_hot_low reads 1.5% above ss_fast_passives with the same passives, and ff_slow_passives 1.7% above ss_cold_high, which is about rppd's +170 ppm/K over 85 K, so the transistors add little. The major carry reads 1.4 to 2.4% below the mean at every crossing.

Over the seven corners the step spans 0.2773 to 0.3504 mV, a ratio of 1.264, and the window's ratio is 1.25. No new aim fits every corner. A step 1% larger brings ss_fast_passives to 0.2801 mV but puts ff_slow_passives at 0.354 mV, and a smaller one misses further at ss_fast_passives.

## What would mend it

The crossings can only be met by a narrower spread, not by a new aim. Bringing the major carry to the mean would leave a span of 0.2831 to 0.3504 mV (a ratio of 1.238), which an aim about 0.5% lower would fit. A step reference whose drop does not follow rppd's process spread would also do it, but the step is set by rppd alone so that the held code does not drift as mobility falls with temperature. Neither is made here, and both crossings are listed as misses in the README's results.

## On the drawn pair

After the comparator pair was drawn, with its stage-1 pair in wider fingers and the step resistor cut to 13.1 um, the crossings read 0.3396 and 0.3322 mV at ss_cold_high, 0.2893 and 0.2835 mV at ff_hot_low, 0.2766 and 0.2723 mV at ss_fast_passives (both missed) and 0.3532 (missed) and 0.3477 mV at ff_slow_passives, mean and major carry (make crossings on the extracted pair, without mismatch). The spread over the seven corners grew to a ratio of 1.30 from 1.26. The ratio of a unit's transconductance to the wide pair's falls at ss and rises at ff, against rppd, so the step spreads less where the transistors and the passives move apart (ss_cold, ff_hot: a ratio of 1.14) and more where they move together (the passive crossings). The aim sits at the geometric centre of the three sign-off corners.
