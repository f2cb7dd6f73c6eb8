* Gm-C phase integrator
.subckt integrator in_p in_n rst r4 r3 r2 r1 r0 vint nbias pbias vdd vss

* Take the unit from a stack of ten wide nbias mirrors, 0.5 uA into 20
* units of 1u/1u, because narrow mirrors drift with the corner
xsink0 cascode nbias sink1 vss sg13_lv_nmos w=1.6u l=1u                ; 0.5 uA, ten in series scale the 10 uA diode
xsink1 sink1 nbias sink2 vss sg13_lv_nmos w=1.6u l=1u
xsink2 sink2 nbias sink3 vss sg13_lv_nmos w=1.6u l=1u
xsink3 sink3 nbias sink4 vss sg13_lv_nmos w=1.6u l=1u
xsink4 sink4 nbias sink5 vss sg13_lv_nmos w=1.6u l=1u
xsink5 sink5 nbias sink6 vss sg13_lv_nmos w=1.6u l=1u
xsink6 sink6 nbias sink7 vss sg13_lv_nmos w=1.6u l=1u
xsink7 sink7 nbias sink8 vss sg13_lv_nmos w=1.6u l=1u
xsink8 sink8 nbias sink9 vss sg13_lv_nmos w=1.6u l=1u
xsink9 sink9 nbias vss vss sg13_lv_nmos w=1.6u l=1u

* reference diode, then the cascode gate one narrower diode below it
xrefdiode reference reference vdd vdd sg13_lv_pmos w=20u l=1u          ; 20 units of 25 nA, weak inversion
xcasdiode cascode cascode reference reference sg13_lv_pmos w=2u l=1u   ; sets range-cell headroom of 0.12 to 0.26 V

* range cells, binary weighted 25 nA units of 1u/1u
* Build the least bit from two 1.7u cells in series, since a 1u cell runs
* 28% above its weight from the narrow-width shift and a stack of two
* 2u cells still 18% above it.
xcell0 c0 reference c0top vdd sg13_lv_pmos w=1.7u l=1u
xcell0top c0top reference vdd vdd sg13_lv_pmos w=1.7u l=1u
xcell1 c1 reference vdd vdd sg13_lv_pmos w=2u l=1u                     ; 2 units
xcell2 c2 reference vdd vdd sg13_lv_pmos w=4u l=1u                     ; 4 units
xcell3 c3 reference vdd vdd sg13_lv_pmos w=8u l=1u                     ; 8 units
xcell4 c4 reference vdd vdd sg13_lv_pmos w=16u l=1u                    ; 16 units

* invert range bits for the PMOS bit switches
xinv0p rb0 r0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u                      ; static logic, minimum size
xinv0n rb0 r0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv1p rb1 r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv1n rb1 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv2p rb2 r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv2n rb2 r2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv3p rb3 r3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv3n rb3 r3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv4p rb4 r4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv4n rb4 r4 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit switches into the tail
xbit0 tail rb0 c0 vdd sg13_lv_pmos w=0.3u l=0.13u                      ; short, off at a negative Vgs
xbit1 tail rb1 c1 vdd sg13_lv_pmos w=0.3u l=0.13u
xbit2 tail rb2 c2 vdd sg13_lv_pmos w=0.3u l=0.13u
xbit3 tail rb3 c3 vdd sg13_lv_pmos w=0.6u l=0.13u                      ; wider for 200 nA at a small drop
xbit4 tail rb4 c4 vdd sg13_lv_pmos w=1.2u l=0.13u                      ; wider for 400 nA at a small drop

* Dump an unused bit's current to vss, so its off bit switch sees a
* negative Vgs and does not leak into the tail at code 1.
xdump0 vss r0 c0 vdd sg13_lv_pmos w=0.3u l=0.13u                       ; off at a negative Vgs while the bit is used
xdump1 vss r1 c1 vdd sg13_lv_pmos w=0.3u l=0.13u
xdump2 vss r2 c2 vdd sg13_lv_pmos w=0.3u l=0.13u
xdump3 vss r3 c3 vdd sg13_lv_pmos w=0.3u l=0.13u
xdump4 vss r4 c4 vdd sg13_lv_pmos w=0.3u l=0.13u

* steering pair, the capacitor side conducts while in_n is low
xsteercap charge in_n tail vdd sg13_lv_pmos w=0.3u l=0.13u             ; small, so little channel charge
xsteerdummy spill in_p tail vdd sg13_lv_pmos w=0.3u l=0.13u            ; matches the capacitor side

* Hold both steering drains at one level with matched cascodes, so the tail
* node does not move when the current is steered and no charge is shared.
xcascap vint cascode charge vdd sg13_lv_pmos w=1u l=1u                 ; long, so vint barely moves the tail
xcasdummy sink cascode spill vdd sg13_lv_pmos w=1u l=1u                ; matches the capacitor side
xsinkdiode sink sink vss vss sg13_lv_nmos w=1u l=1u                    ; parks the dummy drain near mid-window vint

* Decouple the mirror gate to vdd, because the steering edges kick it
* through the cells' overlap and the kick recovers only after tens of ns,
* inside a short XOR pulse.
xdecouplereference reference vdd cap_cmim w=20u l=20u   ; 0.6 pF against a 70 kohm diode

* reset level vdd/6 from an rhigh divider
xresettop vdd level vss rhigh w=0.5u l=170u b=0                        ; 500 kohm, 2 uA
xresetbottom level vss vss rhigh w=0.5u l=34u b=0                      ; 100 kohm, vdd/6, 83 kohm Thevenin

* reset inverter
xrstinvp rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u                  ; static logic, minimum size
xrstinvn rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u

* T reset switch, short so its threshold is high; off, its source sits on
* the reset level with its gate at vss, which gives Vgs = -0.2 V
xreset vint rst middle vss sg13_lv_nmos w=0.3u l=0.13u                 ; 0.1 nA/um at zero Vgs, about 1 pA at -0.2 V and 85 C
xresetseries middle rst level vss sg13_lv_nmos w=0.3u l=0.13u          ; on only during rst
xresettie middle rstb level vss sg13_lv_nmos w=0.3u l=0.13u            ; ties the middle to the level while off

* integrating capacitor, 10 pF
xcap vint vss cap_cmim w=81.6u l=81.6u                                 ; 10 pF at 1.5 fF/um2

* estimated wire loads
cwiretail tail vss 3f                                                  ; estimate
cwirecharge charge vss 1f                                              ; estimate
cwirespill spill vss 1f                                                ; estimate
cwirevint vint vss 10f                                                 ; estimate, the pin
.ends integrator
