.subckt esker_comp INP INN CLK EN TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0 TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0 CMP VREF AVDD AVSS
xpreamp INP INN OUTP OUTN TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0 TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0 VREF AVDD AVSS esker_preamp
xlatch OUTP OUTN CLK EN Q QB AVDD AVSS esker_latch

* output buffer
xmon1 cmpb Q AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u  ; first stage, light load on q
xmop1 cmpb Q AVDD AVDD sg13_lv_pmos w=1u l=0.13u  ; first stage, light load on q
xmon2 CMP cmpb AVSS AVSS sg13_lv_nmos w=1.5u l=0.13u  ; drives the bridge and wire, about 20 fF
xmop2 CMP cmpb AVDD AVDD sg13_lv_pmos w=3u l=0.13u  ; drives the bridge and wire, about 20 fF
xmdn1 qbb QB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u  ; dummy, loads qb like q
xmdp1 qbb QB AVDD AVDD sg13_lv_pmos w=1u l=0.13u  ; dummy, loads qb like q
.ends
