# Offset bench run time

The offset bench simulated 83 us a run at the 10 ns step limit and took 97 to 133 CPU seconds a run on this machine (45,000 to 61,000 Newton iterations). It now simulates 13.64, 12.62 and 22 to 25 us in its three transients and takes 26,000 to 28,000 iterations without mismatch and 34,000 to 40,000 with it, 1.5 to 1.7 times fewer. The three power-ups with the network's settling and the crossings bound it, as below. Five shortcuts failed on the way, and they show where the time goes and what the figures depend on.

## Where the time goes

Each period of a triangle train has two crossings, and each crossing of a channel costs about 65 time points and 500 to 700 Newton iterations, most of them at sub-ns steps around the output inverters' edges. In a mismatch sample the two channels cross at different instants, so a read costs up to twice as much as without mismatch. A quiet microsecond at the 10 ns limit costs about 100 points and 360 iterations, and each transient's supply ramp and first microsecond about 1,100. The eight reads (untrimmed, held code, electrode case, held code at the corner, codes 31, 32, 0 and 63) hold about half of a run, and the three power-ups with the 10.7 us of settling before test falls the other half.

## Electrode case in one transient

You cannot read the electrode case after raising test a second time in the trim condition's transient. With test raised for 2.6 us after the 100 ohm reads, the electrodes put in place while test was high and the held code read at the same time after the second release, two samples at tt read an electrode shift of 0.0109 and 0.0115 mV, where the separate electrode run reads 0.0010 and 0.0000 mV. The sense channel, whose source does not change, moved by 0.0084 and -0.0021 mV between the two releases. The network's common mode when test falls settles from the supply ramp with a time constant near 1.7 us and differed between the two releases, and the comparators' offsets follow it by some uV. So the bench keeps a separate electrode run that releases test at the same time as the first, and repeats the search there as before. In that run the sense channel, whose own source and tie do not change, reads within 1.2 uV of the first run in seven of eight samples at tt and 9.4 uV away in sample 3, with or without the repeated search, probably through the common-mode reference that both stages and networks share. So the bench's own repeatability for the electrode shift is some uV against the 0.05 mV limit.

## Release before the common mode has settled

The network's common mode settles from the supply ramp with a time constant near 1.7 us, and at ss_cold the comparators' offsets and the trim step follow it. With the search from 2 us and test released at 4.7 us, 13 mV from the end, the mean step at ss_cold read 0.3456 mV where the bench before this change read 0.3431 mV, and the same codes read with that bench's 20 mV trains at 10 uV/ns gave 0.3455 mV, so the trains were not the cause. With test released at 7.7 us, 2.5 mV from the end, the mean step read 0.3441 mV, but two of eight samples at ss_cold kept a sense-channel code one lower than the bench before (31 for 32 in sample 6, 19 for 20 in sample 8), which read trimmed offsets of 0.234 and 0.226 mV for 0.087 and 0.062 mV, and the drift at ss_cold moved by up to 0.12 mV (sample 5, -0.167 mV for -0.051 mV). The bench therefore keeps the earlier bench's search from 8 us and release at 10.7 us, and takes its savings from the reads alone.

## Faster triangles

Reading the held code at 20 uV/ns, code 32 at 80 uV/ns and the corner's codes at 160 uV/ns saved only 7% and moved the figures without mismatch at tt: trimmed from 0.0023 to 0.0138 mV, electrode shift from 0.0002 to 0.0071 mV, and the mean step from 0.3153 to 0.3187 mV. At 80 uV/ns the corner's codes read the mean step at ss_cold 3 uV above a read at 10 uV/ns. The bench reads the held code and codes 31 and 32 at 10 uV/ns, the earlier bench's slope, code 32 in the trim condition at 40 uV/ns and codes 0 and 63 at 20 uV/ns, where the mean step at ss_cold reads 0.4 uV above 10 uV/ns.

## Carry read in a small train

Codes 31 and 32 are read in a train only 1.5 mV above the larger untrimmed offset, so that its period stays short. With the code changed from 31 to 32 at once 20 ns after a peak, the six trim bits passed through lower codes while they moved, whose thresholds lie up to 11 mV higher, and the comparator switched at the change. The carry step then read between -0.31 and -0.25 mV in samples 2, 3, 5 and 6 at ss_cold. The earlier bench changed its codes at the troughs of 20 mV trains, beyond every code's threshold. The bench now passes through code 63 20 ns before each new code, so the bits first only turn on and then only turn off, and the thresholds move only away from the input. Sample 2 at ss_cold then reads a carry of 0.412 mV for the unknown channel.

## Larger step limit

A 20 ns step limit cut the time points without mismatch at tt from 4,567 to 3,660, but the Newton iterations only from 19,237 to 17,791 and not the CPU time (43 s), because the longer quiet steps need more iterations and more of them are rejected. The bench keeps the 10 ns limit that the note on the whole-circuit transient stops sets against the OSDI retry hazard.
