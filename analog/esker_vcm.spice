.subckt esker_vcm VREF VCM FAST AVDD AVSS

* divider
* five equal units, so the 0.6 ratio holds at every resistor corner
* Each resistor is drawn as one bent rppd PCell and takes the PCell's own l (one leg), b and ps,
* as its extraction does. A total length would not match, and the kit's LVS length simulates high.
xr1 VREF d1 AVSS rppd w=0.5u l=96u b=3 ps=0.36u     ; 200 kohm unit in four legs, 1 uA from VREF for the string
xr2 d1 inp AVSS rppd w=0.5u l=96u b=3 ps=0.36u      ; unit
xr3 inp d3 AVSS rppd w=0.5u l=96u b=3 ps=0.36u      ; unit
xr4 d3 d4 AVSS rppd w=0.5u l=96u b=3 ps=0.36u       ; unit
xr5 d4 AVSS AVSS rppd w=0.5u l=96u b=3 ps=0.36u     ; unit

* bias
* fed from VREF so that an AVDD step does not move the tail current
xrb VREF nb AVSS rppd w=0.5u l=96u b=17 ps=0.36u    ; 900 kohm in 18 legs, 0.8 uA into the diode
xmb nb nb AVSS AVSS sg13_lv_nmos w=2u l=2u ng=1        ; unit of the tail mirror
xmt tail nb AVSS AVSS sg13_lv_nmos w=10u l=2u ng=5     ; five units, 4 uA tail while converting

* follower
* output on the mirror side, so the inverting input is VCM itself
xm1 nm inp tail AVSS sg13_lv_nmos w=12u l=2u ng=2     ; small gate, so the tail step at the end of the slew moves the divider tap little
xm2 VCM VCM tail AVSS sg13_lv_nmos w=12u l=2u ng=2    ; matches xm1
xm3 nm nm AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1       ; narrow, so nm sits near VCM and the drain mismatch of the pair stays small
xm4 VCM nm AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1      ; matches xm3

* start-up leg
* While FAST is high the tail and the mirror both grow six times, so the mirror keeps its
* current density and VCM moves by 1.1 mV at worst when FAST falls.
xmf fleg nb AVSS AVSS sg13_lv_nmos w=50u l=2u ng=25    ; 25 units, 24 uA tail in all
xms tail FAST fleg AVSS sg13_lv_nmos w=2u l=0.5u ng=1  ; long, so that it leaks little when off
xm3f nmf nm AVDD AVDD sg13_lv_pmos w=10u l=2u ng=5     ; five times xm3
xm4f vcmf nm AVDD AVDD sg13_lv_pmos w=10u l=2u ng=5    ; matches xm3f
xs3 nmf FAST nm AVSS sg13_lv_nmos w=4u l=0.5u ng=1     ; in the drains, so the mirror's gate sees no switch
xs4 vcmf FAST VCM AVSS sg13_lv_nmos w=4u l=0.5u ng=1   ; matches xs3

* decoupling
* kept near 6 pF because more would slow the recovery from the sampling kick at ss hot
xc1 VCM AVSS cap_cmim w=31.6u l=31.6u      ; 1.5 pF
xc2 VCM AVSS cap_cmim w=31.6u l=31.6u      ; 1.5 pF
xc3 VCM AVSS cap_cmim w=31.6u l=31.6u      ; 1.5 pF
xc4 VCM AVSS cap_cmim w=31.6u l=31.6u      ; 1.5 pF
.ends
