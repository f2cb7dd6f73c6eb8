* Instrumentation stage

.subckt ia in_p in_n out_p out_n cm_ia nbias pbias vdd vss
xamplifier sum_p sum_n out_p out_n cm_sense cm_ia nbias pbias vdd vss ia_amplifier
xnetwork in_p in_n out_p out_n sum_p sum_n cm_sense vss ia_network
.ends ia

* Folded-cascode amplifier with its common-mode error pair
* The loop bench breaks the loops between these two halves.
.subckt ia_amplifier sum_p sum_n out_p out_n cm_sense cm_ia nbias pbias vdd vss

* Input pair, 112 uA each
* The pair sets most of the summing node's capacitance, and that capacitance
* sets how small the lead capacitors may be, so the pair is kept to 32 um2.
* Its offset no longer counts, because the coupling network blocks it. Keep
* W/L near 128, because a narrower pair needs more gate voltage and takes it
* from the tail's headroom at ss_cold.
xm_in_p drain_p sum_p tail vss sg13_lv_nmos w=64u l=0.5u ng=8         ; gm/Id near 18, cgg about 0.13 pF
xm_in_n drain_n sum_n tail vss sg13_lv_nmos w=64u l=0.5u ng=8         ; same as the p side

* Input cascodes
* Shield the fold nodes from the pair's drain conductance (about 120 uS), which
* otherwise costs 2 dB of open-loop gain.
xm_ic_p fold_n vic drain_p vss sg13_lv_nmos w=64u l=0.75u ng=8        ; pair's density, 0.4 V of Vds
xm_ic_n fold_p vic drain_n vss sg13_lv_nmos w=64u l=0.75u ng=8

* Tail, 234 uA with the cascode bias current
* Mirror a local diode at half the nbias unit's density, because the tail has
* only 0.19 V at ss_cold and needs a Vdsat near 0.12 V.
xm_tail tail tail_gate vss vss sg13_lv_nmos w=184u l=1u ng=23        ; 23 x the diode
xm_tail_src tail_gate pbias vdd vdd sg13_lv_pmos w=12u l=1u          ; 10 uA copy of pbias
xm_tail_dio tail_gate tail_gate vss vss sg13_lv_nmos w=8u l=1u       ; half the nbias unit's density

* Input cascode bias
* Hold the pair's drains about 0.25 V above the tail, so they follow the input
* common mode. The 10 uA returns through the tail.
xm_icb_src vic pbias vdd vdd sg13_lv_pmos w=12u l=1u                 ; 10 uA copy of pbias
xm_icb_rep vic vic icb_mid vss sg13_lv_nmos w=6u l=0.75u              ; cascode replica at its density
xr_icb icb_mid tail vss rppd w=1u l=97u b=0                          ; 25 kohm

* Top sources, 98 uA each, 10 x pbias
xm_top_p fold_p pbias vdd vdd sg13_lv_pmos w=120u l=1u ng=10         ; pbias unit density
xm_top_n fold_n pbias vdd vdd sg13_lv_pmos w=120u l=1u ng=10

* Common-mode share of the top current, 27 to 54 uA over the corners
xm_cmfb_p fold_p cmfb vdd vdd sg13_lv_pmos w=80u l=1u ng=8           ; 1.67 x the error pair's diode
xm_cmfb_n fold_n cmfb vdd vdd sg13_lv_pmos w=80u l=1u ng=8

* PMOS cascodes, 25 uA, low density for a small Vdsat
xm_pc_p out_p vpc fold_p vdd sg13_lv_pmos w=80u l=1u ng=8            ; least margin, 56 mV at ss_cold
xm_pc_n out_n vpc fold_n vdd sg13_lv_pmos w=80u l=1u ng=8

* NMOS cascodes, 25 uA, long L for output resistance
xm_nc_p out_p vnc bot_p vss sg13_lv_nmos w=48u l=2u ng=8             ; gm/gds near 30
xm_nc_n out_n vnc bot_n vss sg13_lv_nmos w=48u l=2u ng=8

* Bottom sources, 25 uA, 2.5 x nbias
xm_bot_p bot_p nbias vss vss sg13_lv_nmos w=10u l=1u ng=2            ; nbias unit density
xm_bot_n bot_n nbias vss vss sg13_lv_nmos w=10u l=1u ng=2

* PMOS cascode bias
* Drop 10 uA across 23 kohm rppd above a cascode replica, so the top sources
* keep about 0.23 V of Vds.
xm_pcb_sink vpc nbias vss vss sg13_lv_nmos w=4u l=1u                 ; 10 uA, nbias unit
xm_pcb_rep vpc vpc pcb_src vdd sg13_lv_pmos w=30u l=1u ng=3          ; cascode replica at its density
xr_pcb vdd pcb_src vss rppd w=2u l=178u b=0                          ; 23 kohm

* NMOS cascode bias, 0.25 V across the bottom sources
xm_ncb_src vnc pbias vdd vdd sg13_lv_pmos w=12u l=1u                 ; 10 uA copy of pbias
xm_ncb_rep vnc vnc ncb_src vss sg13_lv_nmos w=20u l=2u ng=4          ; cascode replica at its density
xr_ncb ncb_src vss vss rppd w=2u l=193u b=0                          ; 25 kohm

* Common-mode error pair, 40 uA tail
* cm_ia drives only a gate. The reference side's diode sets the common-mode
* share of the top current. The 40 uA tail keeps that share inside the pair's
* range from ss_cold to ff_hot, where the input pair's current moves by 30 uA.
xm_cm_sense cm_drain cm_sense cm_tail vss sg13_lv_nmos w=20u l=1u ng=2   ; gm/Id near 14
xm_cm_ref cmfb cm_ia cm_tail vss sg13_lv_nmos w=20u l=1u ng=2
xm_cm_tail cm_tail nbias vss vss sg13_lv_nmos w=16u l=1u ng=4            ; 4 x nbias
xm_cm_load cm_drain cm_drain vdd vdd sg13_lv_pmos w=48u l=1u ng=4        ; matches the diode
xm_cm_diode cmfb cmfb vdd vdd sg13_lv_pmos w=48u l=1u ng=4               ; cmfb sources copy it 1.67 x

.ends ia_amplifier

* Feedback, common-mode sense and compensation
.subckt ia_network in_p in_n out_p out_n sum_p sum_n cm_sense vss

* Feedback and input arms
* Each arm is four 100 kohm rppd units, 0.5 um wide, with a 38 fF cap_cmim
* lead capacitor across it. Rf is one arm and Rin is four arms in parallel, so the
* input and feedback admittances keep a ratio of exactly 4 with the units'
* distributed capacitance included, and the gain stays flat at 1 MHz.
* Each input shows about 0.25 pF at 1 MHz, 0.15 pF of lead capacitance and
* about 0.10 pF of the Rin units' own. The electrodes drive that through about
* 1 kohm, so every 0.1 pF costs about 0.035 deg of pin phase against the sense
* channel, and the pin phase row allows 0.10 deg.
* The lead capacitors keep the feedback factor up where the arms' own
* capacitance and the summing node would cut it. Keep them at least twice a
* unit's distributed capacitance (19 fF at 0.5 um) and at least a fifth of
* the summing node's 0.19 pF, or the feedback factor dips near 10 MHz and the
* differential margin falls toward 45 degrees. They also set the band of the
* resistors' noise at 1/(2 pi Rf Cf), near 10 MHz.
* The units are at the kit's minimum width, because their capacitance and
* area fall with width. One unit matches another to about 0.2% (one sigma),
* and the gain's ratio, with 4 units in Rf and 16 in Rin, to about 0.1%.
* Each unit is its own instance so that mismatch is drawn per unit.

* Rf
xrf_p_1 out_p f_p_1 vss rppd w=0.5u l=195.5u b=0      ; 100 kohm at the kit's minimum width
xrf_p_2 f_p_1 f_p_2 vss rppd w=0.5u l=195.5u b=0
xrf_p_3 f_p_2 f_p_3 vss rppd w=0.5u l=195.5u b=0
xrf_p_4 f_p_3 sum_n vss rppd w=0.5u l=195.5u b=0
xcf_p out_p sum_n cap_cmim w=5u l=5u               ; 38 fF, about 2 x a unit's distributed capacitance
xrf_n_1 out_n f_n_1 vss rppd w=0.5u l=195.5u b=0
xrf_n_2 f_n_1 f_n_2 vss rppd w=0.5u l=195.5u b=0
xrf_n_3 f_n_2 f_n_3 vss rppd w=0.5u l=195.5u b=0
xrf_n_4 f_n_3 sum_p vss rppd w=0.5u l=195.5u b=0
xcf_n out_n sum_p cap_cmim w=5u l=5u

* Rin, four arms per side
xrin_p1_1 in_p in_p1_1 vss rppd w=0.5u l=195.5u b=0
xrin_p1_2 in_p1_1 in_p1_2 vss rppd w=0.5u l=195.5u b=0
xrin_p1_3 in_p1_2 in_p1_3 vss rppd w=0.5u l=195.5u b=0
xrin_p1_4 in_p1_3 sum_p vss rppd w=0.5u l=195.5u b=0
xcin_p1 in_p sum_p cap_cmim w=5u l=5u              ; equal to the Rf lead capacitor
xrin_p2_1 in_p in_p2_1 vss rppd w=0.5u l=195.5u b=0
xrin_p2_2 in_p2_1 in_p2_2 vss rppd w=0.5u l=195.5u b=0
xrin_p2_3 in_p2_2 in_p2_3 vss rppd w=0.5u l=195.5u b=0
xrin_p2_4 in_p2_3 sum_p vss rppd w=0.5u l=195.5u b=0
xcin_p2 in_p sum_p cap_cmim w=5u l=5u
xrin_p3_1 in_p in_p3_1 vss rppd w=0.5u l=195.5u b=0
xrin_p3_2 in_p3_1 in_p3_2 vss rppd w=0.5u l=195.5u b=0
xrin_p3_3 in_p3_2 in_p3_3 vss rppd w=0.5u l=195.5u b=0
xrin_p3_4 in_p3_3 sum_p vss rppd w=0.5u l=195.5u b=0
xcin_p3 in_p sum_p cap_cmim w=5u l=5u
xrin_p4_1 in_p in_p4_1 vss rppd w=0.5u l=195.5u b=0
xrin_p4_2 in_p4_1 in_p4_2 vss rppd w=0.5u l=195.5u b=0
xrin_p4_3 in_p4_2 in_p4_3 vss rppd w=0.5u l=195.5u b=0
xrin_p4_4 in_p4_3 sum_p vss rppd w=0.5u l=195.5u b=0
xcin_p4 in_p sum_p cap_cmim w=5u l=5u
xrin_n1_1 in_n in_n1_1 vss rppd w=0.5u l=195.5u b=0
xrin_n1_2 in_n1_1 in_n1_2 vss rppd w=0.5u l=195.5u b=0
xrin_n1_3 in_n1_2 in_n1_3 vss rppd w=0.5u l=195.5u b=0
xrin_n1_4 in_n1_3 sum_n vss rppd w=0.5u l=195.5u b=0
xcin_n1 in_n sum_n cap_cmim w=5u l=5u
xrin_n2_1 in_n in_n2_1 vss rppd w=0.5u l=195.5u b=0
xrin_n2_2 in_n2_1 in_n2_2 vss rppd w=0.5u l=195.5u b=0
xrin_n2_3 in_n2_2 in_n2_3 vss rppd w=0.5u l=195.5u b=0
xrin_n2_4 in_n2_3 sum_n vss rppd w=0.5u l=195.5u b=0
xcin_n2 in_n sum_n cap_cmim w=5u l=5u
xrin_n3_1 in_n in_n3_1 vss rppd w=0.5u l=195.5u b=0
xrin_n3_2 in_n3_1 in_n3_2 vss rppd w=0.5u l=195.5u b=0
xrin_n3_3 in_n3_2 in_n3_3 vss rppd w=0.5u l=195.5u b=0
xrin_n3_4 in_n3_3 sum_n vss rppd w=0.5u l=195.5u b=0
xcin_n3 in_n sum_n cap_cmim w=5u l=5u
xrin_n4_1 in_n in_n4_1 vss rppd w=0.5u l=195.5u b=0
xrin_n4_2 in_n4_1 in_n4_2 vss rppd w=0.5u l=195.5u b=0
xrin_n4_3 in_n4_2 in_n4_3 vss rppd w=0.5u l=195.5u b=0
xrin_n4_4 in_n4_3 sum_n vss rppd w=0.5u l=195.5u b=0
xcin_n4 in_n sum_n cap_cmim w=5u l=5u

* Common-mode sense, 5 Mohm rhigh bypassed by 100 fF cap_cmim
xr_sense_p out_p cm_sense vss rhigh w=0.5u l=1300u b=0 ; 5 Mohm, light against Rf
xr_sense_n out_n cm_sense vss rhigh w=0.5u l=1300u b=0
xc_sense_p out_p cm_sense cap_cmim w=8u l=8u       ; bypass for the common-mode loop
xc_sense_n out_n cm_sense cap_cmim w=8u l=8u

* Output compensation, 1.2 pF
* Limit the band of the resistors' noise, which the small lead capacitors no longer filter.
xc_comp_p out_p vss cap_cmim w=28u l=28u           ; gain-bandwidth near 140 MHz
xc_comp_n out_n vss cap_cmim w=28u l=28u

* Wire loads, estimates
c_wire_out_p out_p vss 20f
c_wire_out_n out_n vss 20f
c_wire_sum_p sum_p vss 10f
c_wire_sum_n sum_n vss 10f

.ends ia_network
