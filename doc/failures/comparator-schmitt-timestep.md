# Whole-circuit transient stopped at clean edges

The function deck stopped with a too small time step at 6.73 us, the first falling edge of s_clean after rst fell, and earlier decks stopped at other clean edges, naming nbias, ibias or rst as the troubled node. The Schmitt trigger on the clean path had no capacitance on its inner nodes, so its regeneration at the trip point was a step that Newton could not follow at any time step. Each inner node now carries its 2 fF wiring estimate, and the same deck runs through.
