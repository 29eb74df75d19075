.subckt esker_preamp INP INN OUTP OUTN TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0 TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0 VREF AVDD AVSS

* bias
xrbias VREF bias AVSS rppd w=0.5u l=88u  ; 13 uA from vref, 177 squares
xmbias bias bias AVSS AVSS sg13_lv_nmos w=5u l=1u  ; long diode, matches the tail
xmtail tail bias AVSS AVSS sg13_lv_nmos w=5u l=1u ng=1 m=3  ; tail 40 uA, 3x the diode

* input pair and loads
xminp OUTN INP tail AVSS sg13_lv_nmos w=20u l=0.13u ng=4  ; pair, weak inversion at 20 uA, 2.6 um2 for offset
xminn OUTP INN tail AVSS sg13_lv_nmos w=20u l=0.13u ng=4  ; pair, weak inversion at 20 uA, 2.6 um2 for offset
xrloadp AVDD OUTN AVSS rppd w=0.5u l=33.6u  ; 17.5 kohm, 0.35 V drop leaves the output at 0.73 V at 1.08 V
xrloadn AVDD OUTP AVSS rppd w=0.5u l=33.6u  ; 17.5 kohm, 0.35 V drop leaves the output at 0.73 V at 1.08 V
xcbandp OUTN AVSS cap_cmim w=7.5u l=7.5u  ; 85 fF, band limit near 100 MHz for noise
xcbandn OUTP AVSS cap_cmim w=7.5u l=7.5u  ; 85 fF, band limit near 100 MHz for noise

* trim bank p
* Units are 0.70 um long for step matching and graded in width for equal steps. The widths come
* from simulated steps because the kit's reverse short-channel effect makes a longer unit
* stronger per square. The step is smallest at ss and 110 C with rppd at bcs, where the bias from
* VREF is highest, and the widths keep 15 units above 25 mV there. Each tail switch drops under
* 5 mV.
* The half unit sets the rounding point, so a trimmed offset lies between minus the half unit and
* the next step less the half unit. At ff_cold the step is largest and spreads most under
* mismatch, so the half unit is 0.56 of a step there, not 0.5.
xmtp15 OUTN INP sp15 AVSS sg13_lv_nmos w=0.33u l=0.70u
xmsp15 sp15 gp15 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp14 OUTN INP sp14 AVSS sg13_lv_nmos w=0.33u l=0.70u
xmsp14 sp14 gp14 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp13 OUTN INP sp13 AVSS sg13_lv_nmos w=0.32u l=0.70u
xmsp13 sp13 gp13 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp12 OUTN INP sp12 AVSS sg13_lv_nmos w=0.31u l=0.70u
xmsp12 sp12 gp12 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp11 OUTN INP sp11 AVSS sg13_lv_nmos w=0.31u l=0.70u
xmsp11 sp11 gp11 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp10 OUTN INP sp10 AVSS sg13_lv_nmos w=0.30u l=0.70u
xmsp10 sp10 gp10 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp9 OUTN INP sp9 AVSS sg13_lv_nmos w=0.29u l=0.70u
xmsp9 sp9 gp9 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp8 OUTN INP sp8 AVSS sg13_lv_nmos w=0.29u l=0.70u
xmsp8 sp8 gp8 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp7 OUTN INP sp7 AVSS sg13_lv_nmos w=0.29u l=0.70u
xmsp7 sp7 gp7 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp6 OUTN INP sp6 AVSS sg13_lv_nmos w=0.28u l=0.70u
xmsp6 sp6 gp6 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp5 OUTN INP sp5 AVSS sg13_lv_nmos w=0.28u l=0.70u
xmsp5 sp5 gp5 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp4 OUTN INP sp4 AVSS sg13_lv_nmos w=0.27u l=0.70u
xmsp4 sp4 gp4 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp3 OUTN INP sp3 AVSS sg13_lv_nmos w=0.27u l=0.70u
xmsp3 sp3 gp3 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp2 OUTN INP sp2 AVSS sg13_lv_nmos w=0.27u l=0.70u
xmsp2 sp2 gp2 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp1 OUTN INP sp1 AVSS sg13_lv_nmos w=0.26u l=0.70u
xmsp1 sp1 gp1 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtp0a OUTN INP midp0 AVSS sg13_lv_nmos w=0.34u l=0.70u  ; half unit, unit length so it tracks the units
xmtp0b midp0 INP sp0 AVSS sg13_lv_nmos w=0.34u l=0.70u  ; in series, 0.56 of a step at ff_cold
xmsp0 sp0 gp0 tail AVSS sg13_lv_nmos w=0.5u l=0.13u

* trim bank n
xmtn15 OUTP INN sn15 AVSS sg13_lv_nmos w=0.33u l=0.70u
xmsn15 sn15 gn15 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn14 OUTP INN sn14 AVSS sg13_lv_nmos w=0.33u l=0.70u
xmsn14 sn14 gn14 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn13 OUTP INN sn13 AVSS sg13_lv_nmos w=0.32u l=0.70u
xmsn13 sn13 gn13 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn12 OUTP INN sn12 AVSS sg13_lv_nmos w=0.31u l=0.70u
xmsn12 sn12 gn12 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn11 OUTP INN sn11 AVSS sg13_lv_nmos w=0.31u l=0.70u
xmsn11 sn11 gn11 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn10 OUTP INN sn10 AVSS sg13_lv_nmos w=0.30u l=0.70u
xmsn10 sn10 gn10 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn9 OUTP INN sn9 AVSS sg13_lv_nmos w=0.29u l=0.70u
xmsn9 sn9 gn9 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn8 OUTP INN sn8 AVSS sg13_lv_nmos w=0.29u l=0.70u
xmsn8 sn8 gn8 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn7 OUTP INN sn7 AVSS sg13_lv_nmos w=0.29u l=0.70u
xmsn7 sn7 gn7 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn6 OUTP INN sn6 AVSS sg13_lv_nmos w=0.28u l=0.70u
xmsn6 sn6 gn6 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn5 OUTP INN sn5 AVSS sg13_lv_nmos w=0.28u l=0.70u
xmsn5 sn5 gn5 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn4 OUTP INN sn4 AVSS sg13_lv_nmos w=0.27u l=0.70u
xmsn4 sn4 gn4 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn3 OUTP INN sn3 AVSS sg13_lv_nmos w=0.27u l=0.70u
xmsn3 sn3 gn3 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn2 OUTP INN sn2 AVSS sg13_lv_nmos w=0.27u l=0.70u
xmsn2 sn2 gn2 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn1 OUTP INN sn1 AVSS sg13_lv_nmos w=0.26u l=0.70u
xmsn1 sn1 gn1 tail AVSS sg13_lv_nmos w=0.5u l=0.13u
xmtn0a OUTP INN midn0 AVSS sg13_lv_nmos w=0.34u l=0.70u  ; half unit, unit length so it tracks the units
xmtn0b midn0 INN sn0 AVSS sg13_lv_nmos w=0.34u l=0.70u  ; in series, 0.56 of a step at ff_cold
xmsn0 sn0 gn0 tail AVSS sg13_lv_nmos w=0.5u l=0.13u

* tp buffers, two logic inverters a bit
xbnp15a np15 TP15 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp15a np15 TP15 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp15b gp15 np15 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp15b gp15 np15 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp14a np14 TP14 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp14a np14 TP14 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp14b gp14 np14 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp14b gp14 np14 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp13a np13 TP13 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp13a np13 TP13 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp13b gp13 np13 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp13b gp13 np13 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp12a np12 TP12 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp12a np12 TP12 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp12b gp12 np12 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp12b gp12 np12 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp11a np11 TP11 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp11a np11 TP11 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp11b gp11 np11 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp11b gp11 np11 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp10a np10 TP10 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp10a np10 TP10 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp10b gp10 np10 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp10b gp10 np10 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp9a np9 TP9 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp9a np9 TP9 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp9b gp9 np9 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp9b gp9 np9 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp8a np8 TP8 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp8a np8 TP8 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp8b gp8 np8 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp8b gp8 np8 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp7a np7 TP7 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp7a np7 TP7 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp7b gp7 np7 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp7b gp7 np7 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp6a np6 TP6 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp6a np6 TP6 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp6b gp6 np6 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp6b gp6 np6 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp5a np5 TP5 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp5a np5 TP5 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp5b gp5 np5 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp5b gp5 np5 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp4a np4 TP4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp4a np4 TP4 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp4b gp4 np4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp4b gp4 np4 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp3a np3 TP3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp3a np3 TP3 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp3b gp3 np3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp3b gp3 np3 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp2a np2 TP2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp2a np2 TP2 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp2b gp2 np2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp2b gp2 np2 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp1a np1 TP1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp1a np1 TP1 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp1b gp1 np1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp1b gp1 np1 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp0a np0 TP0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp0a np0 TP0 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnp0b gp0 np0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpp0b gp0 np0 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u

* tn buffers, two logic inverters a bit
xbnn15a nn15 TN15 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn15a nn15 TN15 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn15b gn15 nn15 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn15b gn15 nn15 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn14a nn14 TN14 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn14a nn14 TN14 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn14b gn14 nn14 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn14b gn14 nn14 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn13a nn13 TN13 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn13a nn13 TN13 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn13b gn13 nn13 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn13b gn13 nn13 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn12a nn12 TN12 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn12a nn12 TN12 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn12b gn12 nn12 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn12b gn12 nn12 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn11a nn11 TN11 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn11a nn11 TN11 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn11b gn11 nn11 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn11b gn11 nn11 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn10a nn10 TN10 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn10a nn10 TN10 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn10b gn10 nn10 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn10b gn10 nn10 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn9a nn9 TN9 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn9a nn9 TN9 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn9b gn9 nn9 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn9b gn9 nn9 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn8a nn8 TN8 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn8a nn8 TN8 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn8b gn8 nn8 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn8b gn8 nn8 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn7a nn7 TN7 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn7a nn7 TN7 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn7b gn7 nn7 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn7b gn7 nn7 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn6a nn6 TN6 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn6a nn6 TN6 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn6b gn6 nn6 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn6b gn6 nn6 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn5a nn5 TN5 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn5a nn5 TN5 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn5b gn5 nn5 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn5b gn5 nn5 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn4a nn4 TN4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn4a nn4 TN4 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn4b gn4 nn4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn4b gn4 nn4 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn3a nn3 TN3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn3a nn3 TN3 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn3b gn3 nn3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn3b gn3 nn3 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn2a nn2 TN2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn2a nn2 TN2 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn2b gn2 nn2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn2b gn2 nn2 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn1a nn1 TN1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn1a nn1 TN1 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn1b gn1 nn1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn1b gn1 nn1 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn0a nn0 TN0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn0a nn0 TN0 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
xbnn0b gn0 nn0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbpn0b gn0 nn0 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u
.ends
