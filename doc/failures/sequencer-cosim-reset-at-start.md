# Co-simulated sequencer not reset by an rst high from the start

With rst high from time 0 at a fixed supply and no clean edge before rst fell, the co-simulated sequencer never opened its window. ngspice hands d_cosim's inputs to Icarus at time 0 without an event, so the asynchronous reset's `posedge rst` never came and the flops stayed unknown. Icarus reports no change from the first unknown, so the bridges kept driving 0 and nothing in the analog deck showed it. A deck that ramps the supply, or that has a clean edge while rst is high, resets the logic anyway, which is why the back-end bench never met it.

The Icarus form's co-simulation top passed rst to the RTL 1 ps after the start, which turned a high level into an edge. The decks now take the RTL as a Verilator library, and with it an rst high from the start leaves the window closed and done low until rst falls, without the top, so the top and its delay are gone and the RTL for the flow is the one co-simulated. The co-simulation test in ngspice runs the library with an rst high from the start and with one that rises after it, in two transients of one deck, and checks a 16-period window in each. The reset test in Icarus still fails on any output left unknown after reset.
