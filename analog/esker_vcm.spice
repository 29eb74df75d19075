.subckt esker_vcm VREF VCM FAST AVDD AVSS

* divider
* five equal units, so the 0.6 ratio holds at every resistor corner
xr1 VREF d1 AVSS rppd w=0.5u l=60u        ; 31 kohm unit, 6.4 uA from VREF for the string
xr2 d1 inp AVSS rppd w=0.5u l=60u         ; unit
xr3 inp d3 AVSS rppd w=0.5u l=60u         ; unit
xr4 d3 d4 AVSS rppd w=0.5u l=60u          ; unit
xr5 d4 AVSS AVSS rppd w=0.5u l=60u        ; unit

* bias
* fed from VREF so that an AVDD step does not move the tail current
xrb VREF nb AVSS rppd w=0.5u l=180u       ; 94 kohm, about 6.5 uA into the diode
xmb nb nb AVSS AVSS sg13_lv_nmos w=4u l=1u ng=1       ; unit finger of the tail mirror
xmt tail nb AVSS AVSS sg13_lv_nmos w=12u l=1u ng=3    ; three units, 20 uA tail at tt

* follower
* output on the mirror side, so the inverting input is VCM itself
xm1 nm inp tail AVSS sg13_lv_nmos w=80u l=2u ng=8     ; about 11 uA a side in weak inversion, gm near 280 uS
xm2 VCM VCM tail AVSS sg13_lv_nmos w=80u l=2u ng=8    ; matches xm1
xm3 nm nm AVDD AVDD sg13_lv_pmos w=12u l=2u ng=2      ; nm sits near VCM mid supply, xm1 stays saturated at ss hot
xm4 VCM nm AVDD AVDD sg13_lv_pmos w=12u l=2u ng=2     ; matches xm3

* decoupling
* kept near 6 pF because more would slow the recovery from the sampling kick at ss hot
xc1 VCM AVSS cap_cmim w=31.6u l=31.6u      ; 1.5 pF
xc2 VCM AVSS cap_cmim w=31.6u l=31.6u      ; 1.5 pF
xc3 VCM AVSS cap_cmim w=31.6u l=31.6u      ; 1.5 pF
xc4 VCM AVSS cap_cmim w=31.6u l=31.6u      ; 1.5 pF
.ends
