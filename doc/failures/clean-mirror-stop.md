# Clean path's mirror diode at zero current

With reltol 1e-3 the function deck stopped at 7.53 us at tt, as s_clean fell for the first time in the reference window. Nodes saved around the stop showed the mirror diode of the clean pair's rail output (hm) jumping from 0.04 to 0.38 V within five steps. Its side of the pair carries no current between edges, so the diode sat at zero current with only its gates' capacitance.

A matched bleed of about 0.5 uA from pbias into hm and into hout now keeps the mirror conducting. The bleeds cancel at hout, so the switching point does not move. A copy with the bleed ran past 7.53 us once, but the unchanged deck with the bleed and the trim pins' tester lines still stops at 7.53 us at reltol 1e-3, now as the first inverter after hout switches, while no flop and no integrator node moves. An iteration limit of 40 instead of 10 does not move it. The decks stay at reltol 1e-4 until this stop is found.
