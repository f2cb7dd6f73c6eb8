* Differential XOR pair
.subckt xor_pair a ab b bb x xb vdd vss

* x = a xor b
* Split every series path into two halves with the stacking order swapped,
* so each input sees the top and the bottom of a stack alike and every
* input pin carries the same load and delay.
xxn00t x a x_n00 vss sg13_lv_nmos w=0.5u l=0.13u         ; half of a 0.5u stack pair, about 50 ps into 5 fF
xxn00b x_n00 b vss vss sg13_lv_nmos w=0.5u l=0.13u
xxn01t x b x_n01 vss sg13_lv_nmos w=0.5u l=0.13u
xxn01b x_n01 a vss vss sg13_lv_nmos w=0.5u l=0.13u
xxn10t x ab x_n10 vss sg13_lv_nmos w=0.5u l=0.13u
xxn10b x_n10 bb vss vss sg13_lv_nmos w=0.5u l=0.13u
xxn11t x bb x_n11 vss sg13_lv_nmos w=0.5u l=0.13u
xxn11b x_n11 ab vss vss sg13_lv_nmos w=0.5u l=0.13u
xxp00t x ab x_p00 vdd sg13_lv_pmos w=1.2u l=0.13u        ; 2.4 times the NMOS for equal rise and fall
xxp00b x_p00 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xxp01t x b x_p01 vdd sg13_lv_pmos w=1.2u l=0.13u
xxp01b x_p01 ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xxp10t x a x_p10 vdd sg13_lv_pmos w=1.2u l=0.13u
xxp10b x_p10 bb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xxp11t x bb x_p11 vdd sg13_lv_pmos w=1.2u l=0.13u
xxp11b x_p11 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* xb = a xnor b, the same gate with b and bb exchanged
xxbn00t xb a xb_n00 vss sg13_lv_nmos w=0.5u l=0.13u
xxbn00b xb_n00 bb vss vss sg13_lv_nmos w=0.5u l=0.13u
xxbn01t xb bb xb_n01 vss sg13_lv_nmos w=0.5u l=0.13u
xxbn01b xb_n01 a vss vss sg13_lv_nmos w=0.5u l=0.13u
xxbn10t xb ab xb_n10 vss sg13_lv_nmos w=0.5u l=0.13u
xxbn10b xb_n10 b vss vss sg13_lv_nmos w=0.5u l=0.13u
xxbn11t xb b xb_n11 vss sg13_lv_nmos w=0.5u l=0.13u
xxbn11b xb_n11 ab vss vss sg13_lv_nmos w=0.5u l=0.13u
xxbp00t xb ab xb_p00 vdd sg13_lv_pmos w=1.2u l=0.13u
xxbp00b xb_p00 bb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xxbp01t xb bb xb_p01 vdd sg13_lv_pmos w=1.2u l=0.13u
xxbp01b xb_p01 ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xxbp10t xb a xb_p10 vdd sg13_lv_pmos w=1.2u l=0.13u
xxbp10b xb_p10 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xxbp11t xb b xb_p11 vdd sg13_lv_pmos w=1.2u l=0.13u
xxbp11b xb_p11 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* estimated wire loads
cwirex x vss 2f                                          ; estimate
cwirexb xb vss 2f                                        ; estimate
.ends xor_pair
