# Co-simulated sequencer not reset by an rst high from the start

With rst high from time 0 at a fixed supply and no clean edge before rst fell, the co-simulated sequencer never opened its window. ngspice hands d_cosim's inputs to Icarus at time 0 without an event, so the asynchronous reset's `posedge rst` never came and the flops stayed unknown. Icarus reports no change from the first unknown, so the bridges kept driving 0 and nothing in the analog deck showed it. A deck that ramps the supply, or that has a clean edge while rst is high, resets the logic anyway, which is why the back-end bench never met it.

The co-simulation's top passes rst to the RTL 1 ps after the start, which turns a high level into an edge. The RTL for the flow is unchanged. The co-simulation test in ngspice runs both an rst high from the start and one that rises after it, and fails without the fix.
