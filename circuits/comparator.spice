* Clockless trimmed comparator

* Trim search convention
* Tie in_p to in_n with test high, then set t5..t0 from the MSB down.
* For each bit set it to 1, read out, and keep the 1 only if out is low.
* A higher code pulls out high, so the search ends at the highest code with
* out low and the residual lies between minus one step and zero. The half-step
* cell, on whenever test is low, adds half a step and centres that residual.

.subckt comparator in_p in_n out outb clean t5 t4 t3 t2 t1 t0 test nbias pbias vdd vss

* Step reference
* Set the unit pairs' gate CM at vdd/2 + 0.1 V so their tails see the stage-1 tail's Vds.
xstep_src step_hi pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=4  ; 10 uA copy of pbias, four fingers for the row's height
xstep_res step_hi step_lo vss rppd w=1u l=13.1u b=0            ; 3.5 kohm sets the step, 35 mV unit drive at 10 uA, cut by a tenth for the stage-1 pair's wider fingers
xbase_res step_lo step_base vss rppd w=1u l=30.5u b=0          ; 8 kohm lifts the CM to cm_ia
xbase_snk step_base nbias vss vss sg13_lv_nmos w=4u l=1u ng=2   ; returns the 10 uA
xbase_top vdd step_base vss rhigh w=0.5u l=29u b=0             ; 80 kohm halves vdd
xbase_bot step_base vss vss rhigh w=0.5u l=29u b=0

* Tail reference
xref_src tail_ref pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=4   ; 10 uA copy of pbias, as the step source
* Give every tail finger 2.25/3, 0.63 uA a square, so the tails' Vdsat falls
* from 0.144 to 0.112 V at ss_cold and the stage-1 tail keeps 50 mV above it.
xref_dio tail_ref tail_ref vss vss sg13_lv_nmos w=47.25u l=3u ng=21 ; long L keeps the tails' ratio against Vds

* Stage 1
* Halve the pair's area at twice its W/L, so its input capacitance stays near
* 0.2% of the coupling capacitor while its lower current density keeps the
* tail's headroom at ss_cold. Its offset, divided by the stage's gain of 4,
* is the channel's offset before trim. Draw it as eight 0.6 um fingers, not
* 32 of 0.15 um, so its units are short and the inputs' tracks with them.
xs1_p o1n in_p s1 vss sg13_lv_nmos w=4.8u l=0.5u ng=8   ; 8 fingers of 0.6/0.5, W/L 9.6 at 15 uA, 2.4 um2
xs1_n o1p in_n s1 vss sg13_lv_nmos w=4.8u l=0.5u ng=8
xs1_tail s1 tail_ref vss vss sg13_lv_nmos w=144u l=3u ng=64  ; 30 uA, 64 unit tails of the same finger width
xs1_rp vdd o1p vss rppd w=1u l=38u b=0   ; 10 kohm, 30 uA with the trim units
xs1_rn vdd o1n vss rppd w=1u l=38u b=0

* Bit logic
xbit0_ip bit0_b t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbit0_in bit0_b t0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbit1_ip bit1_b t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbit1_in bit1_b t1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbit2_ip bit2_b t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbit2_in bit2_b t2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbit3_ip bit3_b t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbit3_in bit3_b t3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbit4_ip bit4_b t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbit4_in bit4_b t4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbit5_ip bit5_b t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbit5_in bit5_b t5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtest_ip test_b test vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtest_in test_b test vss vss sg13_lv_nmos w=0.15u l=0.13u

* Gate steering
* Swap the unit gates, not the drains, so no switch carries signal current.
xsw0_g0p_hn g0p t0 step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw0_g0p_hp g0p bit0_b step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw0_g0p_ln g0p bit0_b step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw0_g0p_lp g0p t0 step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw0_g0n_hn g0n bit0_b step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw0_g0n_hp g0n t0 step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw0_g0n_ln g0n t0 step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw0_g0n_lp g0n bit0_b step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw1_g1p_hn g1p t1 step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw1_g1p_hp g1p bit1_b step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw1_g1p_ln g1p bit1_b step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw1_g1p_lp g1p t1 step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw1_g1n_hn g1n bit1_b step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw1_g1n_hp g1n t1 step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw1_g1n_ln g1n t1 step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw1_g1n_lp g1n bit1_b step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw2_g2p_hn g2p t2 step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw2_g2p_hp g2p bit2_b step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw2_g2p_ln g2p bit2_b step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw2_g2p_lp g2p t2 step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw2_g2n_hn g2n bit2_b step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw2_g2n_hp g2n t2 step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw2_g2n_ln g2n t2 step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw2_g2n_lp g2n bit2_b step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw3_g3p_hn g3p t3 step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw3_g3p_hp g3p bit3_b step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw3_g3p_ln g3p bit3_b step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw3_g3p_lp g3p t3 step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw3_g3n_hn g3n bit3_b step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw3_g3n_hp g3n t3 step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw3_g3n_ln g3n t3 step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw3_g3n_lp g3n bit3_b step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw4_g4p_hn g4p t4 step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw4_g4p_hp g4p bit4_b step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw4_g4p_ln g4p bit4_b step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw4_g4p_lp g4p t4 step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw4_g4n_hn g4n bit4_b step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw4_g4n_hp g4n t4 step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw4_g4n_ln g4n t4 step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw4_g4n_lp g4n bit4_b step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw5_g5p_hn g5p t5 step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw5_g5p_hp g5p bit5_b step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw5_g5p_ln g5p bit5_b step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw5_g5p_lp g5p t5 step_lo vdd sg13_lv_pmos w=0.3u l=0.13u
xsw5_g5n_hn g5n bit5_b step_hi vss sg13_lv_nmos w=0.3u l=0.13u
xsw5_g5n_hp g5n t5 step_hi vdd sg13_lv_pmos w=0.3u l=0.13u
xsw5_g5n_ln g5n t5 step_lo vss sg13_lv_nmos w=0.3u l=0.13u
xsw5_g5n_lp g5n bit5_b step_lo vdd sg13_lv_pmos w=0.3u l=0.13u

* Trim cells
* Each bit is a stage-1 pair of 2^bit unit fingers at the same current density.
* A unit is one 0.15/1 finger, 1/64 of stage 1's W/L.
* Draw a bit as one device of 2^bit fingers, because its current error is then one
* draw of the bit's whole area, as for 2^bit separate units, with less than half the devices.
xu5_p o1n g5p su5 vss sg13_lv_nmos w=4.80u l=1u ng=32   ; 32 unit fingers
xu5_n o1p g5n su5 vss sg13_lv_nmos w=4.80u l=1u ng=32
xu5_t su5 tail_ref vss vss sg13_lv_nmos w=72.00u l=3u ng=32   ; 32 x 0.476 uA
xu4_p o1n g4p su4 vss sg13_lv_nmos w=2.40u l=1u ng=16   ; 16 unit fingers
xu4_n o1p g4n su4 vss sg13_lv_nmos w=2.40u l=1u ng=16
xu4_t su4 tail_ref vss vss sg13_lv_nmos w=36.00u l=3u ng=16   ; 16 x 0.476 uA
xu3_p o1n g3p su3 vss sg13_lv_nmos w=1.20u l=1u ng=8   ; 8 unit fingers
xu3_n o1p g3n su3 vss sg13_lv_nmos w=1.20u l=1u ng=8
xu3_t su3 tail_ref vss vss sg13_lv_nmos w=18.00u l=3u ng=8   ; 8 x 0.476 uA
xu2_p o1n g2p su2 vss sg13_lv_nmos w=0.60u l=1u ng=4   ; 4 unit fingers
xu2_n o1p g2n su2 vss sg13_lv_nmos w=0.60u l=1u ng=4
xu2_t su2 tail_ref vss vss sg13_lv_nmos w=9.00u l=3u ng=4   ; 4 x 0.476 uA
xu1_p o1n g1p su1 vss sg13_lv_nmos w=0.30u l=1u ng=2   ; 2 unit fingers
xu1_n o1p g1n su1 vss sg13_lv_nmos w=0.30u l=1u ng=2
xu1_t su1 tail_ref vss vss sg13_lv_nmos w=4.50u l=3u ng=2   ; 2 x 0.476 uA
xu0_p o1n g0p su0 vss sg13_lv_nmos w=0.15u l=1u ng=1   ; 1 unit fingers
xu0_n o1p g0n su0 vss sg13_lv_nmos w=0.15u l=1u ng=1
xu0_t su0 tail_ref vss vss sg13_lv_nmos w=2.25u l=3u ng=1   ; 1 x 0.476 uA

* Half-step cell
xhalf_p o1n step_hi shalf vss sg13_lv_nmos w=0.15u l=1u
xhalf_n o1p step_lo shalf vss sg13_lv_nmos w=0.15u l=1u
xhalf_sw shalf test_b half_t vss sg13_lv_nmos w=0.5u l=0.13u   ; off while test is high
xhalf_t half_t tail_ref vss vss sg13_lv_nmos w=2.25u l=3u   ; one unit tail finger of stage 1

* Stage 2
xs2_p o2n o1p s2 vss sg13_lv_nmos w=1.5u l=0.5u   ; gm/Id near 10 at 12 uA
xs2_n o2p o1n s2 vss sg13_lv_nmos w=1.5u l=0.5u
xs2_tail s2 nbias vss vss sg13_lv_nmos w=9.6u l=1u ng=4  ; 24 uA, four fingers for the row's height
xs2_rp vdd o2p vss rppd w=0.5u l=49u b=0   ; 25 kohm, 0.3 V drop
xs2_rn vdd o2n vss rppd w=0.5u l=49u b=0

* Stage 3
xs3_p o3n o2p s3 vss sg13_lv_nmos w=1.5u l=0.5u   ; gm/Id near 10 at 12 uA
xs3_n o3p o2n s3 vss sg13_lv_nmos w=1.5u l=0.5u
xs3_tail s3 nbias vss vss sg13_lv_nmos w=9.6u l=1u ng=4  ; 24 uA, four fingers for the row's height
xs3_rp vdd o3p vss rppd w=0.5u l=49u b=0   ; 25 kohm, 0.3 V drop
xs3_rn vdd o3n vss rppd w=0.5u l=49u b=0

* Stage 4
xs4_p o4n o3p s4 vss sg13_lv_nmos w=1.5u l=0.5u   ; gm/Id near 10 at 12 uA
xs4_n o4p o3n s4 vss sg13_lv_nmos w=1.5u l=0.5u
xs4_tail s4 nbias vss vss sg13_lv_nmos w=9.6u l=1u ng=4  ; 24 uA, four fingers for the row's height
xs4_rp vdd o4p vss rppd w=0.5u l=49u b=0   ; 25 kohm, 0.3 V drop
xs4_rn vdd o4n vss rppd w=0.5u l=49u b=0

* Stage 5
xs5_p o5n o4p s5 vss sg13_lv_nmos w=1.5u l=0.5u   ; gm/Id near 10 at 12 uA
xs5_n o5p o4n s5 vss sg13_lv_nmos w=1.5u l=0.5u
xs5_tail s5 nbias vss vss sg13_lv_nmos w=9.6u l=1u ng=4  ; 24 uA, four fingers for the row's height
xs5_rp vdd o5p vss rppd w=0.5u l=49u b=0   ; 25 kohm, 0.3 V drop
xs5_rn vdd o5n vss rppd w=0.5u l=49u b=0

* Stage 6
xs6_p o6n o5p s6 vss sg13_lv_nmos w=1.5u l=0.5u   ; gm/Id near 10 at 12 uA
xs6_n o6p o5n s6 vss sg13_lv_nmos w=1.5u l=0.5u
xs6_tail s6 nbias vss vss sg13_lv_nmos w=9.6u l=1u ng=4  ; 24 uA, four fingers for the row's height
xs6_rp vdd o6p vss rppd w=0.5u l=49u b=0   ; 25 kohm, 0.3 V drop
xs6_rn vdd o6n vss rppd w=0.5u l=49u b=0

* Rail converters
* Convert each side to rail levels, because an rppd-loaded pair can't pull below vdd - Vgs.
* Load both input devices with PMOS diodes and mirror each side's current to
* the output, one side sourcing and the other sunk through an NMOS mirror, so
* the output swings rail to rail while the tail node follows the higher input.
* With a single mirror load the output device went into triode whenever the
* output rested low, and the tail node followed the output down to 0.09 V at
* ss_cold, below the tail's saturation voltage.
* Keep each diode alive with a small bleed, as in the clean copy's rail output,
* so no mirror node sits at zero current.
xyp_a yp_m o6p yp_s vss sg13_lv_nmos w=1u l=0.5u
xyp_b yp_d o6n yp_s vss sg13_lv_nmos w=1u l=0.5u
xyp_t yp_s nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 10 uA
xyp_pm yp_m yp_m vdd vdd sg13_lv_pmos w=2u l=0.5u
xyp_po yp yp_m vdd vdd sg13_lv_pmos w=2u l=0.5u    ; sources side a's current
xyp_pd yp_d yp_d vdd vdd sg13_lv_pmos w=2u l=0.5u    ; matches side a's diode
xyp_pb yp_n yp_d vdd vdd sg13_lv_pmos w=2u l=0.5u  ; copies side b's current
xyp_nd yp_n yp_n vss vss sg13_lv_nmos w=1u l=0.5u    ; 1:1 mirror, folds side b to the output
xyp_no yp yp_n vss vss sg13_lv_nmos w=1u l=0.5u    ; sinks side b's current
xyp_ka yp_m nbias vss vss sg13_lv_nmos w=0.4u l=2u ; bleed, about 0.5 uA
xyp_kb yp_d nbias vss vss sg13_lv_nmos w=0.4u l=2u ; bleed, matches side a's
xyn_a yn_m o6n yn_s vss sg13_lv_nmos w=1u l=0.5u
xyn_b yn_d o6p yn_s vss sg13_lv_nmos w=1u l=0.5u
xyn_t yn_s nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 10 uA
xyn_pm yn_m yn_m vdd vdd sg13_lv_pmos w=2u l=0.5u
xyn_po yn yn_m vdd vdd sg13_lv_pmos w=2u l=0.5u    ; as the yp converter
xyn_pd yn_d yn_d vdd vdd sg13_lv_pmos w=2u l=0.5u
xyn_pb yn_n yn_d vdd vdd sg13_lv_pmos w=2u l=0.5u
xyn_nd yn_n yn_n vss vss sg13_lv_nmos w=1u l=0.5u
xyn_no yn yn_n vss vss sg13_lv_nmos w=1u l=0.5u
xyn_ka yn_m nbias vss vss sg13_lv_nmos w=0.4u l=2u
xyn_kb yn_d nbias vss vss sg13_lv_nmos w=0.4u l=2u

* Output inverters
xout1_p out_m yp vdd vdd sg13_lv_pmos w=1u l=0.13u
xout1_n out_m yp vss vss sg13_lv_nmos w=0.5u l=0.13u
xout2_p out out_m vdd vdd sg13_lv_pmos w=2u l=0.13u
xout2_n out out_m vss vss sg13_lv_nmos w=1u l=0.13u
xoutb1_p outb_m yn vdd vdd sg13_lv_pmos w=1u l=0.13u
xoutb1_n outb_m yn vss vss sg13_lv_nmos w=0.5u l=0.13u
xoutb2_p outb outb_m vdd vdd sg13_lv_pmos w=2u l=0.13u
xoutb2_n outb outb_m vss vss sg13_lv_nmos w=1u l=0.13u

* Clean copy
* Take it from stage 2 through a pair with a cross-coupled load, whose
* hysteresis rejects noise chatter near the 50 kHz crossings.
* Keep the snap's regeneration time constant, C over the net negative
* conductance, near 30 ns, three times the offset bench's 10 ns step limit.
* ngspice restarts a failed Newton step of the kit's OSDI devices from the
* failed iterate, so a snap that had to complete within one step stopped the
* transient for good.
xh_a ha o2n hs vss sg13_lv_nmos w=1u l=0.5u               ; two thirds of stage 3's pair, a light load on o2
xh_b hb o2p hs vss sg13_lv_nmos w=1u l=0.5u
xh_tail hs nbias vss vss sg13_lv_nmos w=0.4u l=1u         ; 1 uA, about 12 uS of net negative conductance at the fold
xh_da ha ha vdd vdd sg13_lv_pmos w=1u l=0.5u              ; diode loads
xh_db hb hb vdd vdd sg13_lv_pmos w=1u l=0.5u
xh_xa ha hb vdd vdd sg13_lv_pmos w=1.8u l=0.5u            ; 1.8 times the diode, about ten noise sigmas wide
xh_xb hb ha vdd vdd sg13_lv_pmos w=1.8u l=0.5u
xh_ca ha vdd cap_cmim w=16u l=16u                         ; 0.38 pF, a 30 ns regeneration time constant
xh_cb hb vdd cap_cmim w=16u l=16u

* Rail output
* Mirror each diode's current to one node, so the output swings rail to rail
* at any supply without a second pair's headroom.
xh_ma hm ha vdd vdd sg13_lv_pmos w=1u l=0.5u              ; copies side a's diode current
xh_md hm hm vss vss sg13_lv_nmos w=0.5u l=0.5u            ; small mirror, 1 uA at most
xh_mn hout hm vss vss sg13_lv_nmos w=0.5u l=0.5u          ; sinks side a's current
xh_mb hout hb vdd vdd sg13_lv_pmos w=1u l=0.5u            ; sources side b's current

* Keep the mirror alive
* Bleed a matched small current into hm and into hout, so the mirror diode
* never sits at zero current. Without it the diode node jumped from 0.04 to
* 0.38 V within a few steps as side a turned on.
xh_bleed_m hm pbias vdd vdd sg13_lv_pmos w=0.15u l=1.25u  ; about 0.1 uA, a tenth of the tail
xh_bleed_o hout pbias vdd vdd sg13_lv_pmos w=0.15u l=1.25u ; matches the bleed in the sunk copy
* Give the first inverter 0.5 um gates, so hout's slow ramp does not snap
* its small output within one time step. With 0.13 um the extracted pair
* stopped an offset run where the clean copy switched.
xcl1_p clean_m hout vdd vdd sg13_lv_pmos w=0.3u l=0.5u    ; squares up hout
xcl1_n clean_m hout vss vss sg13_lv_nmos w=0.15u l=0.5u
xcl_p clean clean_m vdd vdd sg13_lv_pmos w=1u l=0.13u     ; drives the sequencer's clock line
xcl_n clean clean_m vss vss sg13_lv_nmos w=0.5u l=0.13u

* Wire loads
* Take each net's wiring from the drawn pair's extraction, coupling included,
* for the benches that simulate one comparator's schematic.
cw_o1p o1p vss 35f
cw_o1n o1n vss 37f
cw_o2p o2p vss 9f
cw_o2n o2n vss 7f
cw_o3p o3p vss 11f
cw_o3n o3n vss 9f
cw_o4p o4p vss 14f
cw_o4n o4n vss 13f
cw_o5p o5p vss 17f
cw_o5n o5n vss 16f
cw_o6p o6p vss 21f
cw_o6n o6n vss 28f
cw_yp yp vss 10f
cw_yn yn vss 13f
cw_out out vss 8f
cw_outb outb vss 10f
cw_clean clean vss 5f
cw_ha ha vss 17f
cw_hb hb vss 12f
cw_hout hout vss 10f

.ends comparator
