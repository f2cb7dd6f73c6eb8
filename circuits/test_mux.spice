* Test input mux
.subckt test_mux in_p in_n vcm test vdd vss

* Test inverter
xpinv testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum logic inverter
xninv testb test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Shunt switches
* Tie each input to vcm through a transmission gate. Its 1 to 2 kohm is small against the stage's 100 kohm inputs.
xnp in_p test vcm vss sg13_lv_nmos w=2u l=0.13u ng=1        ; about 1 kohm on at ss_cold
xpp in_p testb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1       ; keeps the gate on near mid-supply
xnn in_n test vcm vss sg13_lv_nmos w=2u l=0.13u ng=1        ; same as the p side
xpn in_n testb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1

* Wire estimates
cw_in_p in_p vss 10f    ; estimate
cw_in_n in_n vss 10f    ; estimate
.ends test_mux
