# Trim search landed on wrong codes at ss_cold

The whole-circuit decks ran the six-step search as a series of operating points. At ss_cold every other op failed gmin and source stepping and fell back silently to a transient op, after which the comparators read low. The search kept every bit it tried on a failed op and landed on code 42, where the offset bench finds 31, and the phase then read 7.06 deg for a 1.01 deg load. The search is now a transient, as a tester runs it. The deck holds rst high, ties the inputs through test and turns the excitation off, then applies each code, waits 0.5 us and reads cmp_u and cmp_s. The decks print the codes, and both channels land on 31 at tt and at ss_cold on the schematic without mismatch.
