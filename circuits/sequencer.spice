* Window sequencer
.subckt sequencer clean s x rst sel gated gatedb done vdd vss

* logic inputs through kit buffers
xcleanbuffer clean_logic clean vdd vss sg13g2_buf_1             ; smallest kit buffer, one gate's load on s_clean
xrstbuffer rst_logic rst vdd vss sg13g2_buf_1                   ; smallest, rst needs no edge rate

* bridges into the logic, threshold at half the corner's supply
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
acleanbridge [%vd(clean_logic vss)] [clean_digital] logic_input
arstbridge [%vd(rst_logic vss)] [rst_digital] logic_input

* window flop, period counter and done, in RTL
* Take the d_cosim model sequencer_rtl from the deck, which includes it from
* the benches, because signoff replaces $ROOT in the library's path only in
* decks and the files they include, not in a cell's schematic.
alogic [clean_digital rst_digital] [window_digital done_digital] sequencer_rtl

* bridges out of the logic, between vss and the corner's supply
* An unknown output sits at mid-supply, so an unreset flop shows at the buffers.
* The ramps differ so that the window rises and falls as late after clean as
* the kit flop's Q did, together with the delay of the model sequencer_rtl.
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=40p)
awindowbridge [window_digital] [%vd(window_drive vss)] logic_output
adonebridge [done_digital] [%vd(done_drive vss)] logic_output

* logic outputs through kit buffers
xwindowbuffer window window_drive vdd vss sg13g2_buf_1          ; drives the gating nand, the window's only load outside the RTL
xdonebuffer done done_drive vdd vss sg13g2_buf_1                ; drives the done pin's line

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
cwirecleanlogic clean_logic vss 20f                              ; estimate, clock pins of six kit flops and their wire
cwirerstlogic rst_logic vss 34f                                  ; estimate, reset pins of six kit flops and their wire
cwiregated gated vss 5f                                          ; estimate, line to the integrator
cwiregatedb gatedb vss 5f                                        ; estimate, line to the integrator
cwirewindow window vss 3f                                        ; estimate
.ends sequencer
