# Stage-1 tail lost headroom when the pair was first shrunk

To cut the comparator's input capacitance the stage-1 pair first went from 32 fingers of 0.15/1 to 16 fingers of 0.15/0.5, the same W/L at a quarter of the area. The shorter devices have a higher threshold, so the common source fell from 0.175 V to 0.141 V at ss_cold, where the tail's saturation voltage is 0.144 V. The pair is now 32 fingers of 0.15/0.5, twice the W/L at half the former area, whose lower current density brings the common source to 0.180 V at ss_cold at 22 fF of input capacitance. The trim units followed as 0.15/1 fingers, which keeps them at 1/64 of stage 1's W/L at the same current density. Note that the tail was already within 31 mV of saturation at ss_cold before the change, below the 50 mV that the headroom row asks.
