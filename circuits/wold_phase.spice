* wold-phase top level
.subckt wold_phase vdd vss ibias zin_p zin_n sense_p sense_n vcm
+ trim_u5 trim_u4 trim_u3 trim_u2 trim_u1 trim_u0
+ trim_s5 trim_s4 trim_s3 trim_s2 trim_s1 trim_s0
+ test range4 range3 range2 range1 range0 rst sel vint done
+ mag_p mag_n magref_p magref_n cmp_u cmp_s

* Bias
xbias ibias vcm cm_ia nbias pbias vdd vss bias

* Sense resistor
* Draw the 400 ohm wide, so 100 uA of excitation stays far below its current density limit.
xrsense sense_p sense_n vss rppd w=10u l=15.13u b=0          ; 400 ohm, 1.5 squares

* Test muxes
xmux_u zin_p zin_n vcm test vdd vss test_mux
xmux_s sense_p sense_n vcm test vdd vss test_mux

* Instrumentation stages
xia_u zin_p zin_n amp_u_p amp_u_n cm_ia nbias pbias vdd vss ia
xia_s sense_p sense_n amp_s_p amp_s_n cm_ia nbias pbias vdd vss ia

* Coupling networks
* Couple each stage to its comparator through Cc, so the stage's DC offset
* never reaches the comparator and the trim holds behind any source.
xcoupling_u amp_u_p amp_u_n comp_u_p comp_u_n cm_ia test vdd vss coupling
xcoupling_s amp_s_p amp_s_n comp_s_p comp_s_n cm_ia test vdd vss coupling

* Comparators
xcomparators comp_u_p comp_u_n comp_s_p comp_s_n u ub u_clean s sb s_clean
+ trim_u5 trim_u4 trim_u3 trim_u2 trim_u1 trim_u0
+ trim_s5 trim_s4 trim_s3 trim_s2 trim_s1 trim_s0
+ test nbias pbias vdd vss comparator_pair

* Sign outputs
* Note the kit cells' port order, output first.
* Buffer ub, sb and u_clean too, so both polarities of both channels carry the same load.
xbuf_u cmp_u u vdd vss sg13g2_buf_1
xbuf_s cmp_s s vdd vss sg13g2_buf_1
xbuf_ub sign_ub ub vdd vss sg13g2_buf_1
xbuf_sb sign_sb sb vdd vss sg13g2_buf_1
xbuf_u_clean sign_u_clean u_clean vdd vss sg13g2_buf_1

* Phase detector
xxor u ub s sb x xb vdd vss xor_pair

* Window sequencer
xsequencer s_clean s x rst sel gated gatedb done vdd vss sequencer

* Integrator
xintegrator gated gatedb rst range4 range3 range2 range1 range0 vint nbias pbias vdd vss integrator

* Rectifiers
* Give the sense channel the same rectifier, so both stages drive the same load.
xrect_u amp_u_p amp_u_n u ub mag_p mag_n vdd vss rectifier
xrect_s amp_s_p amp_s_n s sb magref_p magref_n vdd vss rectifier
.ends wold_phase
