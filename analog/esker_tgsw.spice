.subckt esker_tgsw A B EN AVDD AVSS

* gate phases
* the mains open before the dummies close, so each dummy takes its charge from the floating side
xia1 enbm EN AVSS AVSS sg13_lv_nmos w=1u l=0.13u            ; drives the 26u main pmos gate
xia2 enbm EN AVDD AVDD sg13_lv_pmos w=2u l=0.13u            ; twice the nmos for a balanced edge
xib1 enm enbm AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u         ; drives the 4u main nmos gate
xib2 enm enbm AVDD AVDD sg13_lv_pmos w=1u l=0.13u           ; twice the nmos
xic1 enbd enm AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u         ; small load, the 2u nmos dummy
xic2 enbd enm AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u         ; twice the nmos
xid1 end enbd AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u         ; drives the 13u pmos dummy
xid2 end enbd AVDD AVDD sg13_lv_pmos w=1u l=0.13u           ; twice the nmos

* switch
* at 0.6 V the nmos has only 0.48 V of gate drive at 1.08 V, so the pmos carries the switch
xmn A enm B AVSS sg13_lv_nmos w=4u l=0.13u ng=1             ; helps ron at tt and ff only
xmp A enbm B AVDD sg13_lv_pmos w=26u l=0.13u ng=4           ; 48 kohm um at vsg 0.6 ss cold, 1.8 kohm

* half-size dummies on the top plate side
xdn B enbd B AVSS sg13_lv_nmos w=2u l=0.13u ng=1            ; half of the main nmos
xdp B end B AVDD sg13_lv_pmos w=13u l=0.13u ng=2            ; half of the main pmos
.ends
