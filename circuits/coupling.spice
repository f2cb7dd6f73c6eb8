* Comparator coupling network
.subckt coupling in_p in_n out_p out_n cm test vdd vss

* Series capacitors
* Keep Cc at 12 pF, so the 70 to 90 fF that the comparator input, the bias
* resistor's near end and the wiring put on each output pass 99.3% or more of
* the signal at every corner. That ratio scales the trim step. The bottom
* plate faces the stage.
xcc_p out_p in_p cap_cmim w=89.4u l=89.4u          ; 12 pF at 1.5 fF/um2
xcc_n out_n in_n cap_cmim w=89.4u l=89.4u

* Bias resistors
* Split each 4.7 Mohm into four units, so the simulation spreads the
* resistor's own capacitance along it as drawn and does not lump half of it
* on the comparator input. 4.7 Mohm with 12 pF puts the corner near 2.8 kHz.
xrb_p1 out_p bias_p1 vss rhigh w=0.5u l=366u b=0   ; 1.2 Mohm, narrowest for least capacitance per ohm
xrb_p2 bias_p1 bias_p2 vss rhigh w=0.5u l=366u b=0
xrb_p3 bias_p2 bias_p3 vss rhigh w=0.5u l=366u b=0
xrb_p4 bias_p3 cm vss rhigh w=0.5u l=366u b=0
xrb_n1 out_n bias_n1 vss rhigh w=0.5u l=366u b=0
xrb_n2 bias_n1 bias_n2 vss rhigh w=0.5u l=366u b=0
xrb_n3 bias_n2 bias_n3 vss rhigh w=0.5u l=366u b=0
xrb_n4 bias_n3 cm vss rhigh w=0.5u l=366u b=0

* Test inverter
xtest_p test_b test vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum logic inverter
xtest_n test_b test vss vss sg13_lv_nmos w=0.15u l=0.13u

* Settling switches
* Tie the comparator inputs together and each to cm through 100 kohm while
* test is high, so the capacitors charge to the stage's output within about
* 1 us instead of the network's 56 us. The trim search then sees the
* comparator alone, and a deck that holds test high for 8 us after its supply
* ramp starts with the network settled. Keep the 100 kohm, because a stiffer
* tie closes a loop through the stages' common-mode feedback, which shares
* cm, and both stages' outputs then swung by 250 mV while test was high. The
* switches sit at zero Vds when off, so they leak only their small junctions
* into the bias resistors.
xshort_n out_p test out_n vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum, about 35 kohm, settles the difference in 0.2 us
xshort_p out_p test_b out_n vdd sg13_lv_pmos w=0.3u l=0.13u   ; keeps the gate on near mid-supply
xtie_pn out_p test tie_p vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum, matched on both sides
xtie_pp out_p test_b tie_p vdd sg13_lv_pmos w=0.3u l=0.13u
xtie_nn out_n test tie_n vss sg13_lv_nmos w=0.15u l=0.13u
xtie_np out_n test_b tie_n vdd sg13_lv_pmos w=0.3u l=0.13u
xrtie_p tie_p cm vss rhigh w=0.5u l=33.8u b=0                  ; 100 kohm, weakens the loop through cm
xrtie_n tie_n cm vss rhigh w=0.5u l=33.8u b=0

* Wire loads, estimates
cw_in_p in_p vss 55f      ; estimate, the 12 pF bottom plate over the substrate
cw_in_n in_n vss 55f      ; estimate
cw_out_p out_p vss 5f     ; estimate, top plate to the comparator input
cw_out_n out_n vss 5f     ; estimate
cw_bias_p1 bias_p1 vss 1f ; estimate, between resistor units
cw_bias_p2 bias_p2 vss 1f
cw_bias_p3 bias_p3 vss 1f
cw_bias_n1 bias_n1 vss 1f
cw_bias_n2 bias_n2 vss 1f
cw_bias_n3 bias_n3 vss 1f
.ends coupling
