* Bias generator
.subckt bias ibias vcm cm_ia nbias pbias vdd vss

* Reference diode
* Take the 10 uA into ibias on the NMOS unit that every block mirrors, through
* a stacked diode whose gate cascodes the PMOS reference's copy.
xrin ibias nbias_cascode vss rppd w=2u l=2u b=0             ; 300 ohm, isolates the pin from the line
xnrefcas nbias_cascode nbias_cascode nbias vss sg13_lv_nmos w=192u l=4u ng=12 ; cascode diode, pin 0.14 to 0.26 V above nbias
xnref nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1       ; NMOS unit, 0.29 to 0.41 V at 10 uA

* PMOS reference
* Cascode the copy with a narrower twin of the stacked diode, so its drain
* sits near nbias like the reference's. Unshielded, it saw 0.2 to 0.6 V more
* and carried 10.6 to 12.8 uA. The cascode has only pbias - nbias, 0.14 V at
* ss_cold, so make it a third of the diode's width: its larger Vgs puts the
* copy's drain 35 to 40 mV below nbias and gives the cascode 50 mV above Vdsat.
xnpref pcopy nbias vss vss sg13_lv_nmos w=4.06u l=1u ng=1   ; 1:1 copy of ibias, 1.5% wider for its 35 to 40 mV less Vds
xnpcas pbias nbias_cascode pcopy vss sg13_lv_nmos w=64u l=4u ng=4       ; a third of the cascode diode
xppref pbias pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=1     ; PMOS unit, 0.41 to 0.54 V at 10 uA

* Bias line decoupling
* Hold each line with 1 pF, because in the drawn comparator pair every
* comparator's rail-swinging nodes couple 1 to 4 fF into nbias and pbias,
* which kicked a line 50 mV for a nanosecond at each output edge through the
* diodes' 10 to 15 kohm. An offset run at ff_hot that stopped at such an
* edge ran through on a copy with the decouplers.
xcdec_n nbias vss cap_cmim w=26u l=26u                      ; 1.0 pF
xcdec_p pbias vdd cap_cmim w=26u l=26u                      ; 1.0 pF

* Mid-supply reference
* Keep vcm at 20 kohm Thevenin, so the 1 uA that the stage inputs draw in test moves it by 20 mV at most.
xrvcm_top vdd vcm vss rppd w=1u l=155u b=0                  ; 40 kohm, 15 uA from 1.2 V
xrvcm_bot vcm vss vss rppd w=1u l=155u b=0                  ; 40 kohm, matched to the top
xcvcm vcm vss cap_cmim w=10u l=10u                          ; 150 fF, filters supply noise

* Stage output common mode
* Inject a 10 uA copy of ibias into a 10 kohm Thevenin divider, so cm_ia = VDD/2 + 0.1 V.
xrcm_top vdd cm_ia vss rppd w=1u l=77.6u b=0                ; 20 kohm
xrcm_bot cm_ia vss vss rppd w=1u l=77.6u b=0                ; 20 kohm
xpcm cm_ia pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=1       ; 10 uA, keeps 0.44 V of Vsd at ss_cold
xccm cm_ia vss cap_cmim w=10u l=10u                         ; 150 fF

* Wire estimates
cw_nbias nbias vss 50f    ; estimate, lines to five blocks
cw_pbias pbias vss 50f    ; estimate, lines to five blocks
cw_vcm vcm vss 30f        ; estimate
cw_cm_ia cm_ia vss 30f    ; estimate
.ends bias
