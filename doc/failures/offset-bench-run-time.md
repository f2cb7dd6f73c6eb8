# Offset bench run time

The offset bench simulated 83 us a run at the 10 ns step limit and took 97 to 133 CPU seconds a run on this machine (45,000 to 61,000 Newton iterations). It now simulates 10.64, 9.62 and 19 to 21 us in its three transients, and takes about half the Newton iterations. Four shortcuts failed on the way, and they show where the time goes and what the figures depend on.

## Where the time goes

Each period of a triangle train has two crossings, and each crossing of a channel costs about 65 time points and 500 to 700 Newton iterations, most of them at sub-ns steps around the output inverters' edges. In a mismatch sample the two channels cross at different instants, so a read costs up to twice as much as without mismatch. A quiet microsecond at the 10 ns limit costs about 100 points and 360 iterations, and each transient's supply ramp and first microsecond about 1,100. The eight reads (untrimmed, held code, electrode case, held code at the corner, codes 31, 32, 0 and 63) hold about half of a run, and the three power-ups with their settling most of the rest.

## Electrode case in one transient

You cannot read the electrode case after raising test a second time in the trim condition's transient. With test raised for 2.6 us after the 100 ohm reads, the electrodes put in place while test was high and the held code read at the same time after the second release, two samples at tt read an electrode shift of 0.0109 and 0.0115 mV, where the separate electrode run reads 0.0010 and 0.0000 mV. The sense channel, whose source does not change, moved by 0.0084 and -0.0021 mV between the two releases. The network's common mode when test falls settles from the supply ramp with a time constant near 1.7 us and differed between the two releases, and the comparators' offsets follow it by some uV. So the bench keeps a separate electrode run that releases test at the same time as the first. It holds code 63 there instead of repeating the search, which changed its reads by less than 0.2 uV.

## Release before the common mode has settled

With the search from 2 us and test released at 4.7 us, the network's common mode was still about 13 mV from its end when test fell. The mean step at ss_cold then read 0.3456 mV where the bench before this change, which releases test at 10.7 us, read 0.3431 mV, and the same codes read with the earlier bench's 20 mV trains at 10 uV/ns gave 0.3455 mV, so the trains were not the cause. With test released at 7.7 us, within about 3 mV of the end, the mean step reads 0.3441 mV. The stage-1 tail at ss_cold sits near its saturation edge, so the comparator's input common mode moves the trim step. The bench therefore searches from 5 us.

## Faster triangles

Reading the held code at 20 uV/ns, code 32 at 80 uV/ns and the corner's codes at 160 uV/ns saved only 7% and moved the figures without mismatch at tt: trimmed from 0.0023 to 0.0138 mV, electrode shift from 0.0002 to 0.0071 mV, and the mean step from 0.3153 to 0.3187 mV. At 80 uV/ns the corner's codes read the mean step at ss_cold 3 uV above a read at 10 uV/ns. The bench reads the held code and codes 31 and 32 at 10 uV/ns, the earlier bench's slope, code 32 in the trim condition at 40 uV/ns and codes 0 and 63 at 20 uV/ns, where the mean step at ss_cold reads 0.4 uV above 10 uV/ns.

## Larger step limit

A 20 ns step limit cut the time points without mismatch at tt from 4,567 to 3,660, but the Newton iterations only from 19,237 to 17,791 and not the CPU time (43 s), because the longer quiet steps need more iterations and more of them are rejected. The bench keeps the 10 ns limit that the note on the whole-circuit transient stops sets against the OSDI retry hazard.
