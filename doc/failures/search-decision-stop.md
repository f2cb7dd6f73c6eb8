# Search stopped at a comparator's decision

In the CI run of the switched cascodes, one of the twelve phase_equal runs, the fourth mismatch sample at ff_hot, stopped in the trim search at 6.53 us with a too small timestep, 30 ns after the search step at 6.5 us. ngspice named the node ibias, but the nodes that moved in the last steps were the unknown comparator's output stage, whose rail converter fell 0.2 V in one 1.4 ns step as the comparator decided. The run had read 0.373 deg in the CI run before.

The stop did not follow from either change of that version alone. A copy of the run folder with the rectifiers' former 5 pF ran through, and so did a copy with the former integrator. It is the hazard of the notes on the transient stops: ngspice retries a failed Newton step of the kit's OSDI models from the failed iterate, and an edge that lands badly in a long step stops the run.

The search now limits the step to 5 ns, where it allowed 10 ns. Copies of the stopped run with 7, 5 and 2 ns all ran through the search with the same codes, 40 and 32. The headroom bench's search takes the same limit.
