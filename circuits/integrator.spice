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

* Take the reference diode's 0.5 uA from a stack of its own
* Feed the cascode line from a copy of the reference diode, because the
* switched cascode gates pull their charge into that line at every edge,
* about 12 nA at 1 MHz. Below the mirror's own diode that charge came out of
* the range current, more in the XOR window than in the reference window,
* and a 19.4 deg lag read 18.57 deg.
xreferencesink0 reference nbias referencesink1 vss sg13_lv_nmos w=1.6u l=1u ; 0.5 uA, a copy of the cascode line's stack
xreferencesink1 referencesink1 nbias referencesink2 vss sg13_lv_nmos w=1.6u l=1u
xreferencesink2 referencesink2 nbias referencesink3 vss sg13_lv_nmos w=1.6u l=1u
xreferencesink3 referencesink3 nbias referencesink4 vss sg13_lv_nmos w=1.6u l=1u
xreferencesink4 referencesink4 nbias referencesink5 vss sg13_lv_nmos w=1.6u l=1u
xreferencesink5 referencesink5 nbias referencesink6 vss sg13_lv_nmos w=1.6u l=1u
xreferencesink6 referencesink6 nbias referencesink7 vss sg13_lv_nmos w=1.6u l=1u
xreferencesink7 referencesink7 nbias referencesink8 vss sg13_lv_nmos w=1.6u l=1u
xreferencesink8 referencesink8 nbias referencesink9 vss sg13_lv_nmos w=1.6u l=1u
xreferencesink9 referencesink9 nbias vss vss sg13_lv_nmos w=1.6u l=1u

* reference diode, then the cascode line from a copy of it
xrefdiode reference reference vdd vdd sg13_lv_pmos w=20u l=1u          ; 20 units of 25 nA, weak inversion
xcasreference casreference casreference vdd vdd sg13_lv_pmos w=20u l=1u ; the reference diode's copy, so the line keeps its level
xcasdiode cascode cascode casreference casreference sg13_lv_pmos w=1.1u l=1u ; narrow for range-cell headroom, 2u left 0.12 V at ff_hot

* range cells, binary weighted 25 nA units
* Build every bit from copies of one unit, a stack of two 1.7u cells, since
* a single 1u cell ran 28% above its weight from the narrow-width shift and
* single 2u to 8u cells 5% to 18% above it, which moved Vref with the code.
* The copies of a bit share one mismatch draw in simulation.
xcell0 c0 reference c0top vdd sg13_lv_pmos w=1.7u l=1u                 ; one unit
xcell0top c0top reference vdd vdd sg13_lv_pmos w=1.7u l=1u
xcell1 c1 reference c1top vdd sg13_lv_pmos w=1.7u l=1u m=2             ; 2 units
xcell1top c1top reference vdd vdd sg13_lv_pmos w=1.7u l=1u m=2
xcell2 c2 reference c2top vdd sg13_lv_pmos w=1.7u l=1u m=4             ; 4 units
xcell2top c2top reference vdd vdd sg13_lv_pmos w=1.7u l=1u m=4
xcell3 c3 reference c3top vdd sg13_lv_pmos w=1.7u l=1u m=8             ; 8 units
xcell3top c3top reference vdd vdd sg13_lv_pmos w=1.7u l=1u m=8
xcell4 c4 reference c4top vdd sg13_lv_pmos w=1.7u l=1u m=16            ; 16 units
xcell4top c4top reference vdd vdd sg13_lv_pmos w=1.7u l=1u m=16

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

* steering pair, switched cascodes
* Steer the tail with the cascodes themselves, each gate switched between
* the cascode line (on) and vdd (off) by an output stage whose low rail is
* that line. A steering pair above cascodes that stayed on let the off
* cascode drain its source node 0.22 V in 0.5 us, and the tail refilled it
* at the next pulse start. The tail recovers over a few ns, after a narrow
* pulse from the other side, so a 1.0 deg lag read 1.22 deg and a 0.5 deg
* lag 0.84 deg. With the cascodes switched no node floats, and the tail sits
* on the line one cascode Vsg up whichever side conducts.
* Keep the cascodes narrow, because the capacitor side's drain junction leaks
* into the integral when held, about 5 pA a micron at ff_hot: at 6/1 the hold
* leakage read 55 pA. A PMOS threshold falls at short L, so L sets the Vsg.
xcascap integral cascodecap tail vdd sg13_lv_pmos w=2u l=0.35u         ; Vsg 0.07 V below a 1/1 device at ff_hot, hold leakage 15 pA
xcasdummy sink cascodedummy tail vdd sg13_lv_pmos w=2u l=0.35u         ; matches the capacitor side

* cascode gate drive, buffered copies of in_n and in_p
* Buffer each side's own input, so that the cross-coupled nors' order holds
* and the side that turns on still switches before the other turns off.
xcapdrivep capdrive in_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u           ; first stage, drives the output stage's 2.6 um of gate
xcapdriven capdrive in_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xdummydrivep dummydrive in_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; matches the capacitor side
xdummydriven dummydrive in_p vss vss sg13_lv_nmos w=0.3u l=0.13u
* Switch the gates fast, because a gate that fell in a few hundred ps took
* charge from narrow pulses: with a 1u pull-down a 1.0 deg lag read 0.06 deg
* low at ff_hot and a 0.5 deg lag 0.09 deg low.
xcascapgatep cascodecap capdrive vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; turns the cascode off within about 50 ps
xcascapgaten cascodecap capdrive cascode vss sg13_lv_nmos w=2u l=0.13u ; wide, its Vgs is only vdd less the cascode line
xcasdummygatep cascodedummy dummydrive vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; matches the capacitor side
xcasdummygaten cascodedummy dummydrive cascode vss sg13_lv_nmos w=2u l=0.13u
xsinkdiode sink sink vss vss sg13_lv_nmos w=1u l=1u                    ; parks the dummy drain near the integral's range

* Decouple the mirror gate to vdd, because the steering edges kick it
* through the cells' overlap and the kick recovers only after tens of ns,
* inside a short XOR pulse.
xdecouplereference reference vdd cap_cmim w=20u l=20u   ; 0.6 pF against a 70 kohm diode

* Decouple the cascode line to vss, because each steering edge pulls one
* cascode gate down into it, about 3 fC, and the tail follows the line. With
* 1 pF the 3 mV kick took 0.15 fC a pulse from the side turning on, 0.07 deg
* at every lag. To vdd the capacitor held the line high for over 1 us after
* the supply ramp.
xdecouplecascode cascode vss cap_cmim w=52u l=52u       ; 4 pF, a 3 fC edge moves the line 0.8 mV

* reset level vdd/6
* Hold the level from a 2 uA rhigh divider, and switch a low-resistance
* rppd divider of the same ratio onto it during rst, because the 83 kohm
* alone left a quarter of the previous reading after a 1.25 us rst. With
* the T switch the capacitor then resets with a time constant near 0.1 us.
xresettop vdd level vss rhigh w=0.5u l=170u b=0                        ; 500 kohm, 2 uA
xresetbottom level vss vss rhigh w=0.5u l=34u b=0                      ; 100 kohm, vdd/6, 83 kohm Thevenin
xstrongtop stronghigh level vss rppd w=1u l=92.3u b=0                  ; 24 kohm, 42 uA during rst only
xstrongbottom level stronglow vss rppd w=1u l=17.3u b=0                ; 4.8 kohm, 4 kohm Thevenin at vdd/6
xstrongswitchtop stronghigh rstb vdd vdd sg13_lv_pmos w=4u l=0.13u     ; wide, so the rppd sets the ratio
xstrongswitchbottom stronglow rst vss vss sg13_lv_nmos w=2u l=0.13u    ; wide, so the rppd sets the ratio

* reset inverter
xrstinvp rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u                  ; static logic, minimum size
xrstinvn rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u

* T reset switch, short so its threshold is high; off, its source sits on
* the reset level with its gate at vss, which gives Vgs = -0.2 V
xreset integral rst middle vss sg13_lv_nmos w=1u l=0.13u               ; wide for the reset time, its leakage at Vgs = -0.2 V is only pA
xresetseries middle rst level vss sg13_lv_nmos w=2u l=0.13u            ; with xreset about 1.4 kohm on at tt, Vds = 0 while off
xresettie middle rstb level vss sg13_lv_nmos w=0.3u l=0.13u            ; ties the middle to the level while off

* integrating capacitor, 20 pF
xcapfirst integral vss cap_cmim w=81.6u l=81.6u                        ; 10 pF at 1.5 fF/um2
xcapsecond integral vss cap_cmim w=81.6u l=81.6u                       ; 10 pF, halves Vref to fit the follower's range

* follower to the pin
xfollower integral vint vint pbias vdd vss integrator_follower

* estimated wire loads
cwiretail tail vss 3f                                                  ; estimate
cwireintegral integral vss 10f                                         ; estimate
cwirelevel level vss 10f                                               ; estimate
cwirevint vint vss 10f                                                 ; estimate, the pin
.ends integrator

* Unity-gain follower amplifier
* A PMOS pair in its own well, tied to its source, into an NMOS mirror, then
* an NMOS common-source stage, Miller compensated. The output sinks strongly
* and sources 4 uA.
.subckt integrator_follower in_p in_n out pbias vdd vss
xtail tail pbias vdd vdd sg13_lv_pmos w=2.4u l=1u                     ; 2 uA from the 10 uA pbias unit
xpairp first in_p tail tail sg13_lv_pmos w=4u l=1u                    ; small, its gate current reaches the integral
xpairn mirror in_n tail tail sg13_lv_pmos w=4u l=1u
xmirror mirror mirror vss vss sg13_lv_nmos w=2u l=2u                  ; 1 uA, at the drive's density and finger width
xmirrorcopy first mirror vss vss sg13_lv_nmos w=2u l=2u
* Draw the drive as four of the mirror's 2/2 fingers, so first, the mirror
* copy's drain, sits at the mirror diode's Vgs. At 1 uA a square that is
* 0.21 V at ff_hot, 57 mV above the copy's Vdsat. The former 16/2 drive, one
* finger at half this density, had a threshold 35 mV below the 4 um
* mirror's from the narrow-width shift, and first sat 10 mV below Vdsat.
xdrive out first vss vss sg13_lv_nmos w=8u l=2u ng=4                  ; 4 uA, saturated 66 mV above Vdsat at ff_hot's 0.22 V
xsource out pbias vdd vdd sg13_lv_pmos w=4.8u l=1u                    ; 4 uA, recharges the pin's 2 pF within 0.5 us
xnull first zero vss rppd w=1u l=38u b=0                              ; 10 kohm, about 1/gm of the drive
xmiller zero out cap_cmim w=31.6u l=31.6u                             ; 1.5 pF, crossover near 1.8 MHz with 2 pF on the pin

* estimated wire loads
cwiretail tail vss 3f                                                  ; estimate
cwirefirst first vss 3f                                                ; estimate
cwiremirror mirror vss 3f                                              ; estimate
.ends integrator_follower
