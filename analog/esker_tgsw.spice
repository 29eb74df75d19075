.subckt esker_tgsw A B EN AVDD AVSS

* gate phases
* the mains open before the dummies close, so each dummy takes its charge from the floating side
* every pmos at twice its nmos, every nmos sized to its gate load as in the first design
xia1 enbm EN AVSS AVSS sg13_lv_nmos w=1.8u l=0.13u
xia2 enbm EN AVDD AVDD sg13_lv_pmos w=3.6u l=0.13u
xib1 enm enbm AVSS AVSS sg13_lv_nmos w=2.6u l=0.13u
xib2 enm enbm AVDD AVDD sg13_lv_pmos w=5.2u l=0.13u
xic1 enbd enm AVSS AVSS sg13_lv_nmos w=1.1u l=0.13u
xic2 enbd enm AVDD AVDD sg13_lv_pmos w=2.2u l=0.13u
xid1 end enbd AVSS AVSS sg13_lv_nmos w=0.85u l=0.13u
xid2 end enbd AVDD AVDD sg13_lv_pmos w=1.7u l=0.13u

* switch
* long channels leave the short-channel roll-off, so at equal ron each device leaks about a
* fifth of what it leaks at 0.13u, and no other length does better. the nmos carries two
* thirds of the conductance at ss_cold, which makes the leak into a high and into a low top
* plate equal at ff, 1.08 V, 110 C.
xmn A enm B AVSS sg13_lv_nmos w=8.3u l=0.35u ng=2
xmp A enbm B AVDD sg13_lv_pmos w=10.7u l=0.5u ng=2

* half-size dummies on the top plate side
* the nmos dummy stays on through the hold, and at AVDD 1.32 V its gate current into a low
* top plate is larger than the main nmos's leak
xdn B enbd B AVSS sg13_lv_nmos w=4.15u l=0.35u ng=1
xdp B end B AVDD sg13_lv_pmos w=5.35u l=0.5u ng=1
.ends
