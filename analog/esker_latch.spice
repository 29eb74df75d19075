.subckt esker_latch INP INN CLK EN Q QB AVDD AVSS

* clock gate
* EN moves only on the falling edge of CLK, while CLK is low, so a plain nand passes whole
* clock pulses and no glitch
xmcn1 clkb CLK cgate AVSS sg13_lv_nmos w=0.6u l=0.13u  ; nand stack, twice the inverter nmos
xmen1 cgate EN AVSS AVSS sg13_lv_nmos w=0.6u l=0.13u  ; nand stack, twice the inverter nmos
xmcp1 clkb CLK AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u  ; dvdd-level input, small gate load
xmep1 clkb EN AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u  ; dvdd-level input, small gate load

* clock buffer
xmcn2 clki clkb AVSS AVSS sg13_lv_nmos w=1u l=0.13u  ; drives tail and four precharge gates
xmcp2 clki clkb AVDD AVDD sg13_lv_pmos w=2u l=0.13u  ; drives tail and four precharge gates

* strongarm
xmtail tail clki AVSS AVSS sg13_lv_nmos w=0.6u l=0.13u  ; about 50 uA while integrating, slow enough for low noise
xminp xp INP tail AVSS sg13_lv_nmos w=4u l=0.13u ng=4  ; input pair, high gm/id for noise, offset divided by the preamp gain
xminn xn INN tail AVSS sg13_lv_nmos w=4u l=0.13u ng=4  ; input pair, high gm/id for noise, offset divided by the preamp gain
xmnp outp outn xp AVSS sg13_lv_nmos w=1u l=0.13u  ; regeneration
xmnn outn outp xn AVSS sg13_lv_nmos w=1u l=0.13u  ; regeneration
xmpp outp outn AVDD AVDD sg13_lv_pmos w=1u l=0.13u  ; regeneration
xmpn outn outp AVDD AVDD sg13_lv_pmos w=1u l=0.13u  ; regeneration

* integration caps
xcintp xp AVSS cap_cmim w=1.15u l=1.15u  ; 2.2 fF, lengthens integration to cut noise
xcintn xn AVSS cap_cmim w=1.15u l=1.15u  ; 2.2 fF, lengthens integration to cut noise

* precharge while clk is low
xmrp outp clki AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u  ; resets 10 fF within a quarter cycle
xmrn outn clki AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u  ; resets 10 fF within a quarter cycle
xmrxp xp clki AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u  ; resets the pair drains, removes memory
xmrxn xn clki AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u  ; resets the pair drains, removes memory

* output inverters
* they isolate the strongarm outputs from the held state, so no decision loads the next one
xmon1 sp outp AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u  ; small, equal load on outp in either state
xmop1 sp outp AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u  ; twice the nmos
xmon2 sn outn AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u  ; small, equal load on outn in either state
xmop2 sn outn AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u  ; twice the nmos

* nor sr latch, sp rises when INP is higher and sets Q
xmsn1 QB sp AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u  ; nor pull-down
xmsn2 QB Q AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u  ; nor pull-down
xmsp1 s1 sp AVDD AVDD sg13_lv_pmos w=1u l=0.13u  ; nor stack
xmsp2 QB Q s1 AVDD sg13_lv_pmos w=1u l=0.13u  ; nor stack
xmrn1 Q sn AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u  ; nor pull-down
xmrn2 Q QB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u  ; nor pull-down
xmrp1 s2 sn AVDD AVDD sg13_lv_pmos w=1u l=0.13u  ; nor stack
xmrp2 Q QB s2 AVDD sg13_lv_pmos w=1u l=0.13u  ; nor stack
.ends
