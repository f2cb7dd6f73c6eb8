* Switch modulator and low-pass
.subckt rectifier in_p in_n ctl ctlb out_p out_n vdd vss

* straight while ctl is high
xstraightpn in_p ctl filter_p vss sg13_lv_nmos w=1u l=0.13u      ; a few kohm on, far below the 1 Mohm filter
xstraightpp in_p ctlb filter_p vdd sg13_lv_pmos w=2u l=0.13u     ; twice the NMOS width for a flat on-resistance
xstraightnn in_n ctl filter_n vss sg13_lv_nmos w=1u l=0.13u
xstraightnp in_n ctlb filter_n vdd sg13_lv_pmos w=2u l=0.13u

* crossed while ctl is low
xcrosspn in_p ctlb filter_n vss sg13_lv_nmos w=1u l=0.13u
xcrosspp in_p ctl filter_n vdd sg13_lv_pmos w=2u l=0.13u
xcrossnn in_n ctlb filter_p vss sg13_lv_nmos w=1u l=0.13u
xcrossnp in_n ctl filter_p vdd sg13_lv_pmos w=2u l=0.13u

* low-pass, 1 Mohm rhigh and 5 pF cap_cmim on each side
xfilterrp filter_p out_p vss rhigh w=0.5u l=330u b=0             ; 1 Mohm at 1360 ohm/sq
xfilterrn filter_n out_n vss rhigh w=0.5u l=330u b=0
xfiltercp out_p vss cap_cmim w=57.7u l=57.7u                     ; 5 pF at 1.5 fF/um2
xfiltercn out_n vss cap_cmim w=57.7u l=57.7u

* estimated wire loads
cwirefilterp filter_p vss 5f                                     ; estimate
cwirefiltern filter_n vss 5f                                     ; estimate
cwireoutp out_p vss 10f                                          ; estimate, the pin
cwireoutn out_n vss 10f                                          ; estimate, the pin
.ends rectifier
