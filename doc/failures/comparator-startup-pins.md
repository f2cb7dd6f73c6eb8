# Offset bench start-up stalled with test held at the full supply

With test driven at the corner's supply from the first instant, the start-up ramp stopped at about 0.7 us with a timestep too small at nbias. The pin sat above the rising supply and forward-biased the test inverter's junctions. The bench now holds test and the trim pins low during the ramp and raises test for the search.
