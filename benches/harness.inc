* Whole-circuit harness
* Shared by the whole-circuit decks: supply, bias current, logic pins, output
* loads, the sequencer's RTL model and the macro itself. The deck adds the
* analog drive, gated off by test_level, the rst, sel and read sequences as 0
* or 1 sources vrst (node rst_level), vsel (node sel_level) and vread (node
* read_level), and the parameter range_code.
.include $ROOT/benches/sequencer_rtl.inc

* Supply from a ramp
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vground vss 0 0
vcorner corner_supply 0 {vdd}
rcorner corner_supply 0 1meg

* Bias current into the pin
* Give the pin its pad and line, an estimate. The whole-circuit stops name
* this node, but the pad alone did not end them.
iibias 0 ibias dc 10u
cpad_ibias ibias vss 1p

* Tester mode
* trim_mode is 1 while the tester trims: test and rst high, excitation off.
vtrim_mode trim_mode 0 dc 0

* Search read points
* Put a breakpoint at each of the search's reads, where it alters the trim
* pins, so ngspice takes a short step there. A code altered after a long
* quiet step stopped the transient.
vsearch_marks search_marks 0 pwl(0 0 6u 0 6.5u 0 7u 0 7.5u 0 8u 0 8.5u 0)

* Network settling
* Hold test high for the first 5.25 us of a measurement too, so the coupling
* networks charge to the stages' outputs through their 100 kohm ties, four
* time constants after the supply ramp.
* test_level gates the decks' drives, which start as test falls, at a peak of
* the sine, so the load's capacitor starts without a DC offset. An op keeps
* test low.
vsettle settle_level 0 dc 0 pwl(0 1 5.25u 1 5.251u 0)
btest_level test_level 0 v = max(v(trim_mode), v(settle_level))

* Logic pins
* Scale each 0 or 1 source to the supply, so a pin never rises above vdd.
btest test_drive 0 v = v(test_level)*v(vdd)
rtest test_drive test 100
brst rst_drive 0 v = max(v(rst_level), v(trim_mode))*v(vdd)
rrst rst_drive rst 100
bsel sel_drive 0 v = v(sel_level)*v(vdd)
rsel sel_drive sel 100

* Trim pins
vtrim_u5 tu5_level 0 dc 1
vtrim_u4 tu4_level 0 dc 0
vtrim_u3 tu3_level 0 dc 0
vtrim_u2 tu2_level 0 dc 0
vtrim_u1 tu1_level 0 dc 0
vtrim_u0 tu0_level 0 dc 0
vtrim_s5 ts5_level 0 dc 1
vtrim_s4 ts4_level 0 dc 0
vtrim_s3 ts3_level 0 dc 0
vtrim_s2 ts2_level 0 dc 0
vtrim_s1 ts1_level 0 dc 0
vtrim_s0 ts0_level 0 dc 0

* Code hold
* Hold code 63 on both channels until 5.3 us, just after test falls, in the
* search and in the measurement. While test is high each comparator's inputs
* are tied and its common mode settles, and a comparator within a step of
* balance drifted through its threshold there and stopped the search's
* transient (the sense comparator at 4.56 us in one mismatch sample at tt).
* Code 63 keeps each chain at a rail until the search's first trial code,
* and in the measurement until the excitation drives it. An op keeps the
* codes as set.
vcode_hold code_hold 0 dc 0 pwl(0 1 5.3u 1 5.301u 0)
btu5 trim_u5_drive 0 v = max(v(tu5_level), v(code_hold))*v(vdd)
btu4 trim_u4_drive 0 v = max(v(tu4_level), v(code_hold))*v(vdd)
btu3 trim_u3_drive 0 v = max(v(tu3_level), v(code_hold))*v(vdd)
btu2 trim_u2_drive 0 v = max(v(tu2_level), v(code_hold))*v(vdd)
btu1 trim_u1_drive 0 v = max(v(tu1_level), v(code_hold))*v(vdd)
btu0 trim_u0_drive 0 v = max(v(tu0_level), v(code_hold))*v(vdd)
bts5 trim_s5_drive 0 v = max(v(ts5_level), v(code_hold))*v(vdd)
bts4 trim_s4_drive 0 v = max(v(ts4_level), v(code_hold))*v(vdd)
bts3 trim_s3_drive 0 v = max(v(ts3_level), v(code_hold))*v(vdd)
bts2 trim_s2_drive 0 v = max(v(ts2_level), v(code_hold))*v(vdd)
bts1 trim_s1_drive 0 v = max(v(ts1_level), v(code_hold))*v(vdd)
bts0 trim_s0_drive 0 v = max(v(ts0_level), v(code_hold))*v(vdd)

* Tester lines
* Give each trim pin a 1 kohm, 1 pF line, so a code that the search applies
* between two transient steps arrives as an edge and not as a step.
rtu5 trim_u5_drive trim_u5 1k
ctu5 trim_u5 0 1p
rtu4 trim_u4_drive trim_u4 1k
ctu4 trim_u4 0 1p
rtu3 trim_u3_drive trim_u3 1k
ctu3 trim_u3 0 1p
rtu2 trim_u2_drive trim_u2 1k
ctu2 trim_u2 0 1p
rtu1 trim_u1_drive trim_u1 1k
ctu1 trim_u1 0 1p
rtu0 trim_u0_drive trim_u0 1k
ctu0 trim_u0 0 1p
rts5 trim_s5_drive trim_s5 1k
cts5 trim_s5 0 1p
rts4 trim_s4_drive trim_s4 1k
cts4 trim_s4 0 1p
rts3 trim_s3_drive trim_s3 1k
cts3 trim_s3 0 1p
rts2 trim_s2_drive trim_s2 1k
cts2 trim_s2 0 1p
rts1 trim_s1_drive trim_s1 1k
cts1 trim_s1 0 1p
rts0 trim_s0_drive trim_s0 1k
cts0 trim_s0 0 1p

* Range code
brange4 range4 0 v = v(vdd)*floor(range_code/16)
brange3 range3 0 v = v(vdd)*(floor(range_code/8) - 2*floor(range_code/16))
brange2 range2 0 v = v(vdd)*(floor(range_code/4) - 2*floor(range_code/8))
brange1 range1 0 v = v(vdd)*(floor(range_code/2) - 2*floor(range_code/4))
brange0 range0 0 v = v(vdd)*(range_code - 2*floor(range_code/2))

* Macro
xdut vdd vss ibias zin_p zin_n sense_p sense_n vcm
+ trim_u5 trim_u4 trim_u3 trim_u2 trim_u1 trim_u0
+ trim_s5 trim_s4 trim_s3 trim_s2 trim_s1 trim_s0
+ test range4 range3 range2 range1 range0 rst sel vint done
+ mag_p mag_n magref_p magref_n cmp_u cmp_s wold_phase

* Output loads
* The deck's read_level source connects a 1 pF sampling capacitor to vint for
* each read, as the system's converter does. It holds the previous reading
* between reads, so each read starts from the last one.
cwire_vint vint vss 1p
sread vint sample read_level 0 reader
csample sample vss 1p
rsample sample vss 1e12
.model reader sw vt=0.5 vh=0.1 ron=100 roff=1e12
cload_mag_p mag_p vss 1p
cload_mag_n mag_n vss 1p
cload_magref_p magref_p vss 1p
cload_magref_n magref_n vss 1p
xload_done done_read done vdd vss sg13g2_inv_1
xload_cmp_u cmp_u_read cmp_u vdd vss sg13g2_inv_1
xload_cmp_s cmp_s_read cmp_s vdd vss sg13g2_inv_1

* Excitation common mode
* Return the excitation at a copy of vcm, as the system's driver does.
evcm vcm_return 0 vcm 0 1
