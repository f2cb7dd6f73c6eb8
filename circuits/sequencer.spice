* Window sequencer
.subckt sequencer clean s x rst sel gated gatedb done vdd vss

* reset, active low at the flops
xrstinv resetb rst vdd vss sg13g2_inv_1

* window flop
* Open and close the window through this one flop's clock-to-Q, so the
* window's delay is the same at both ends and cancels.
xwindow window window_n clean window_next resetb vdd vss sg13g2_dfrbp_1
xwindownext window_next done_n last_n window vdd vss sg13g2_mux2_1

* period counter, counts the clean edges while the window is open
xcount0 count0 count0_n clean count0_next resetb vdd vss sg13g2_dfrbp_1
xcount1 count1 count1_n clean count1_next resetb vdd vss sg13g2_dfrbp_1
xcount2 count2 count2_n clean count2_next resetb vdd vss sg13g2_dfrbp_1
xcount3 count3 count3_n clean count3_next resetb vdd vss sg13g2_dfrbp_1
xcarry0 carry0 window count0 vdd vss sg13g2_and2_1
xcarry1 carry1 carry0 count1 vdd vss sg13g2_and2_1
xcarry2 carry2 carry1 count2 vdd vss sg13g2_and2_1
xtoggle0 count0_next count0 window vdd vss sg13g2_xor2_1
xtoggle1 count1_next count1 carry0 vdd vss sg13g2_xor2_1
xtoggle2 count2_next count2 carry1 vdd vss sg13g2_xor2_1
xtoggle3 count3_next count3 carry2 vdd vss sg13g2_xor2_1

* last period, count 15 with the window open
xlast last carry2 count3 vdd vss sg13g2_and2_1
xlastinv last_n last vdd vss sg13g2_inv_1

* done flop, set at the 17th edge and held until rst
xdone done done_n clean done_next resetb vdd vss sg13g2_dfrbp_1
xdonenext done_next last done vdd vss sg13g2_or2_1

* select, x while sel is low and s while it is high
xselect selected x s sel vdd vss sg13g2_mux2_1

* gate and steering drive
* Drive gated and gatedb from cross-coupled nors, so they are never high
* together. The steering side that turns on then always switches before the
* other turns off, and the integrator's tail never floats at a pulse edge.
* Each edge of the capacitor side passes two gates after gate_n.
xgate gate_n window selected vdd vss sg13g2_nand2_1
xpulse pulse gate_n vdd vss sg13g2_inv_1
xgated gated gate_n gatedb vdd vss sg13g2_nor2_2                 ; drive 2 for the line to the steering pair
xgatedb gatedb pulse gated vdd vss sg13g2_nor2_2                 ; drive 2, the same line load

* estimated wire loads
cwireclean clean vss 5f                                          ; estimate
cwiregated gated vss 5f                                          ; estimate, line to the integrator
cwiregatedb gatedb vss 5f                                        ; estimate, line to the integrator
cwirewindow window vss 3f                                        ; estimate
.ends sequencer
