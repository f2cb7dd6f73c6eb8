# Trim step low after the pbias copy was corrected

With the bias block's pbias copy cascoded, pbias carries 9.9 to 10.3 uA instead of 10.6 to 12.8 uA, and the comparator's step reference drops 10 uA across its rppd instead of 11 to 12 uA. The step resistor had been shortened to 3.4 kohm to follow the old error, so the step read 0.278 mV (mean) and 0.273 mV (major carry) at tt on the new offset bench, near the 0.28 mV limit. The resistor is now 3.9 kohm (14.65 um at 1 um width), which gives 0.316 and 0.315 mV at tt with the coupling network's ratio included.
