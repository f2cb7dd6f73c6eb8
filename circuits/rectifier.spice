* Switch modulator and low-pass
.subckt rectifier in_p in_n ctl ctlb out_p out_n vdd vss

* straight while ctl is high
xstraightpn in_p ctl filter_p vss sg13_lv_nmos w=1u l=0.13u      ; 4 kohm on at tt and 12 kohm at ss_cold, far below the filter
xstraightpp in_p ctlb filter_p vdd sg13_lv_pmos w=2u l=0.13u     ; twice the NMOS width for a flat on-resistance
xstraightnn in_n ctl filter_n vss sg13_lv_nmos w=1u l=0.13u
xstraightnp in_n ctlb filter_n vdd sg13_lv_pmos w=2u l=0.13u

* crossed while ctl is low
xcrosspn in_p ctlb filter_n vss sg13_lv_nmos w=1u l=0.13u
xcrosspp in_p ctl filter_n vdd sg13_lv_pmos w=2u l=0.13u
xcrossnn in_n ctlb filter_p vss sg13_lv_nmos w=1u l=0.13u
xcrossnp in_n ctl filter_p vdd sg13_lv_pmos w=2u l=0.13u

* low-pass, 1 Mohm rhigh and 1 pF cap_cmim on each side
* Set the time constant with the pin's 1 pF to 3.1 us at ss_cold, 2.2 us at tt
* and 1.4 us at ff_hot, so that the mean settles within the function deck's
* window 2, 20 us after the excitation starts. 1 Mohm with 5 pF read 5.8% low
* there at ss_cold. The 50 kHz ripple grows, and the mean over whole periods
* takes it out.
xfilterrp filter_p out_p vss rhigh w=0.5u l=330u b=0             ; 1.07 Mohm at tt, a light load on the stage; 0.5 Mohm cost 0.25% of its gain
xfilterrn filter_n out_n vss rhigh w=0.5u l=330u b=0
xfiltercp out_p vss cap_cmim w=25.8u l=25.8u                     ; 1 pF at 1.5 fF/um2, sets the time constant
xfiltercn out_n vss cap_cmim w=25.8u l=25.8u

* estimated wire loads
cwirefilterp filter_p vss 5f                                     ; estimate
cwirefiltern filter_n vss 5f                                     ; estimate
cwireoutp out_p vss 10f                                          ; estimate, the pin
cwireoutn out_n vss 10f                                          ; estimate, the pin
.ends rectifier
