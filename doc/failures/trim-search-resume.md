# Trim search lost its transient after the first code

The headroom deck at balance ran the six-step search of the whole-circuit decks and printed codes 0 and 0 at tt, where the function deck finds 31 and 31. The search applies each code by altering the trim pins' sources while the transient is paused, and the first resume stopped at once with a too small time step, because every pin then jumped by the full supply within one step. Each later resume started a new transient from zero, stopped again at 4.5 us, and the search read the same stale signs.

Each trim pin now has a 1 kohm, 1 pF tester line, so a new code arrives as an edge of about 1 ns. The search also checks that each read falls at its planned time and stops the deck with an error otherwise. With both the headroom deck finds codes 31 and 31 at tt (schematic).
