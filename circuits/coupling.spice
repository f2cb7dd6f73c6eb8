* Comparator coupling network
.subckt coupling in_p in_n out_p out_n cm test vdd vss

* Series capacitors
* Keep Cc at 10 pF, so the 60 to 80 fF that the comparator input, the bias
* resistor's near end and the wiring put on each output pass 99.2% or more of
* the signal. That ratio scales the trim step. The bottom plate faces the stage.
xcc_p out_p in_p cap_cmim w=81.6u l=81.6u          ; 10 pF at 1.5 fF/um2
xcc_n out_n in_n cap_cmim w=81.6u l=81.6u

* Bias resistors
* Split each 5.2 Mohm into four units, so the simulation spreads the
* resistor's own capacitance along it as drawn and does not lump half of it
* on the comparator input. 5.2 Mohm with 10 pF puts the corner at 3.1 kHz.
xrb_p1 out_p bias_p1 vss rhigh w=0.5u l=440u b=0   ; 1.3 Mohm, narrowest for least capacitance per ohm
xrb_p2 bias_p1 bias_p2 vss rhigh w=0.5u l=440u b=0
xrb_p3 bias_p2 bias_p3 vss rhigh w=0.5u l=440u b=0
xrb_p4 bias_p3 cm vss rhigh w=0.5u l=440u b=0
xrb_n1 out_n bias_n1 vss rhigh w=0.5u l=440u b=0
xrb_n2 bias_n1 bias_n2 vss rhigh w=0.5u l=440u b=0
xrb_n3 bias_n2 bias_n3 vss rhigh w=0.5u l=440u b=0
xrb_n4 bias_n3 cm vss rhigh w=0.5u l=440u b=0

* Test inverter
xtest_p test_b test vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum logic inverter
xtest_n test_b test vss vss sg13_lv_nmos w=0.15u l=0.13u

* Settling switches
* Tie each comparator input to cm while test is high, so the capacitors
* charge to the stage's output within about 0.1 us instead of the network's
* 52 us. The trim search then sees the comparator alone, and a deck that holds
* test high for a few us after its supply ramp starts with the network
* settled. The switches sit at zero Vds when off, so they leak only their
* small junctions into the 5.2 Mohm.
xsw_pn out_p test cm vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum, about 10 kohm, light charge injection
xsw_pp out_p test_b cm vdd sg13_lv_pmos w=0.3u l=0.13u    ; keeps the gate on near mid-supply
xsw_nn out_n test cm vss sg13_lv_nmos w=0.15u l=0.13u     ; same as the p side
xsw_np out_n test_b cm vdd sg13_lv_pmos w=0.3u l=0.13u

* Wire loads, estimates
cw_in_p in_p vss 45f      ; estimate, the 10 pF bottom plate over the substrate
cw_in_n in_n vss 45f      ; estimate
cw_out_p out_p vss 5f     ; estimate, top plate to the comparator input
cw_out_n out_n vss 5f     ; estimate
cw_bias_p1 bias_p1 vss 1f ; estimate, between resistor units
cw_bias_p2 bias_p2 vss 1f
cw_bias_p3 bias_p3 vss 1f
cw_bias_n1 bias_n1 vss 1f
cw_bias_n2 bias_n2 vss 1f
cw_bias_n3 bias_n3 vss 1f
.ends coupling
