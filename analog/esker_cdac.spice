.subckt esker_cu1 PLUS MINUS
xc PLUS MINUS cap_cmim w=1.15u l=1.15u  ; 1.32 um2 unit, just over the 1.30 um2 minimum
.ends

.subckt esker_cu2 PLUS MINUS
x1 PLUS MINUS esker_cu1
x2 PLUS MINUS esker_cu1
.ends

.subckt esker_cu4 PLUS MINUS
x1 PLUS MINUS esker_cu2
x2 PLUS MINUS esker_cu2
.ends

.subckt esker_cu8 PLUS MINUS
x1 PLUS MINUS esker_cu4
x2 PLUS MINUS esker_cu4
.ends

.subckt esker_cu16 PLUS MINUS
x1 PLUS MINUS esker_cu8
x2 PLUS MINUS esker_cu8
.ends

.subckt esker_cu32 PLUS MINUS
x1 PLUS MINUS esker_cu16
x2 PLUS MINUS esker_cu16
.ends

.subckt esker_cu64 PLUS MINUS
x1 PLUS MINUS esker_cu32
x2 PLUS MINUS esker_cu32
.ends

.subckt esker_cu128 PLUS MINUS
x1 PLUS MINUS esker_cu64
x2 PLUS MINUS esker_cu64
.ends

.subckt esker_cu256 PLUS MINUS
x1 PLUS MINUS esker_cu128
x2 PLUS MINUS esker_cu128
.ends

.subckt esker_cu512 PLUS MINUS
x1 PLUS MINUS esker_cu256
x2 PLUS MINUS esker_cu256
.ends

.subckt esker_cdac AIN TOP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DUM SMP VREF AVDD AVSS

* array
xc9 TOP bot9 esker_cu512
xc8 TOP bot8 esker_cu256
xc7 TOP bot7 esker_cu128
xc6 TOP bot6 esker_cu64
xc5 TOP bot5 esker_cu32
xc4 TOP bot4 esker_cu16
xc3 TOP bot3 esker_cu8
xc2 TOP bot2 esker_cu4
xc1 TOP bot1 esker_cu2
xc0 TOP bot0 esker_cu1
xcd TOP botd esker_cu1

* estimated wiring
* lumped until the array is drawn
xwt TOP AVSS cap_cmim w=5.15u l=5.15u          ; 40 fF top plate route
xw9 bot9 AVSS cap_cmim w=3.6u l=3.6u           ; 20 fF, bit 9 spans the array
xw8 bot8 AVSS cap_cmim w=2.6u l=2.6u           ; 10 fF, half span
xw7 bot7 AVSS cap_cmim w=1.8u l=1.8u           ; 5 fF, quarter span

* sample delay
* every logic inverter of the cell has its pmos at twice its nmos
* the input switches open an rc delay after SMP falls, so the top plates always open first
xi1n n1 SMP AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u      ; drives the rc only
xi1p n1 SMP AVDD AVDD sg13_lv_pmos w=1u l=0.13u
xrd n1 n2 AVSS rppd w=0.5u l=23.5u                     ; 12.3 kohm, with 140 fF the sample-enable delay
xcdl n2 AVSS cap_cmim w=9.6u l=9.6u                    ; 140 fF
xi2n s n2 AVSS AVSS sg13_lv_nmos w=1u l=0.13u        ; threshold near mid supply
xi2p s n2 AVDD AVDD sg13_lv_pmos w=2u l=0.13u
xi3n sb s AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xi3p sb s AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u

* late close
* long-l inverters, slow on purpose, hold the input switches open until the drivers are off
xl0n sl1 sb AVSS AVSS sg13_lv_nmos w=0.3u l=1u
xl0p sl1 sb AVDD AVDD sg13_lv_pmos w=0.6u l=1u
xl1n sl2 sl1 AVSS AVSS sg13_lv_nmos w=0.3u l=1u
xl1p sl2 sl1 AVDD AVDD sg13_lv_pmos w=0.6u l=1u
xl2n sl sl2 AVSS AVSS sg13_lv_nmos w=0.3u l=1u
xl2p sl sl2 AVDD AVDD sg13_lv_pmos w=0.6u l=1u

* input switch gates
xt1a ta s tx AVSS sg13_lv_nmos w=2u l=0.13u          ; nand, series pair at 2x
xt1b tx sl AVSS AVSS sg13_lv_nmos w=2u l=0.13u       ; nand, series pair at 2x
xt1c ta s AVDD AVDD sg13_lv_pmos w=2u l=0.13u        ; nand pull-up, a short step after the rc
xt1d ta sl AVDD AVDD sg13_lv_pmos w=2u l=0.13u       ; nand pull-up
xt2n tg ta AVSS AVSS sg13_lv_nmos w=6u l=0.13u ng=2    ; 240u of nmos gates, little delay beside the rc
xt2p tg ta AVDD AVDD sg13_lv_pmos w=12u l=0.13u ng=3
xt3n tgb tg AVSS AVSS sg13_lv_nmos w=8u l=0.13u ng=2   ; 600u of pmos gates in about 0.5 ns
xt3p tgb tg AVDD AVDD sg13_lv_pmos w=16u l=0.13u ng=4

* driver enable
* enabled only once the pmos switch gates are high, and dropped as soon as SMP rises
xe0n tgx tgb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u     ; delay pair for break before make
xe0p tgx tgb AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u
xe9n tgd tgx AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u     ; delay pair for break before make
xe9p tgd tgx AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u
xe1a denb tgd ex AVSS sg13_lv_nmos w=4u l=0.13u        ; nand, 2x for 48u of pmos enable gates
xe1b ex sb AVSS AVSS sg13_lv_nmos w=4u l=0.13u         ; nand, 2x for 48u of pmos enable gates
xe1c denb tgd AVDD AVDD sg13_lv_pmos w=2u l=0.13u      ; nand pull-up
xe1d denb sb AVDD AVDD sg13_lv_pmos w=2u l=0.13u       ; nand pull-up
xe2n den denb AVSS AVSS sg13_lv_nmos w=2u l=0.13u      ; 25u of nmos enable gates
xe2p den denb AVDD AVDD sg13_lv_pmos w=4u l=0.13u

* bit slices
* each bottom plate has an input switch to AIN and a driver stacked with its enable pair, so
* it floats while sampling. switch and driver widths scale with the bit weight, the switches
* hold the signal-dependent ron times Ct under 0.4 ns at ss cold, the drivers hold rc near 0.5 ns

* bit 9
xsn9 AIN tg bot9 AVSS sg13_lv_nmos w=120u l=0.13u ng=24   ; 512/1024 of the 240u switch
xsp9 AIN tgb bot9 AVDD sg13_lv_pmos w=300u l=0.13u ng=56   ; 2.5x the nmos, flattest ron over 0..1 V
xpd9 pd9 db9 VREF VREF sg13_lv_pmos w=24u l=0.13u ng=6   ; 512/512 of 24u, vsg 1.0 V from VREF
xpe9 bot9 denb pd9 VREF sg13_lv_pmos w=24u l=0.13u ng=6   ; as its driver
xne9 bot9 den nd9 AVSS sg13_lv_nmos w=12u l=0.13u ng=3   ; as its driver
xnd9 nd9 db9 AVSS AVSS sg13_lv_nmos w=12u l=0.13u ng=3   ; 512/512 of 12u
xb9n db9 D9 AVSS AVSS sg13_lv_nmos w=2u l=0.13u   ; 36u of driver gates
xb9p db9 D9 AVDD AVDD sg13_lv_pmos w=4u l=0.13u

* bit 8
xsn8 AIN tg bot8 AVSS sg13_lv_nmos w=60u l=0.13u ng=12   ; 256/1024 of the 240u switch
xsp8 AIN tgb bot8 AVDD sg13_lv_pmos w=150u l=0.13u ng=28
xpd8 pd8 db8 VREF VREF sg13_lv_pmos w=12u l=0.13u ng=3   ; 256/512 of 24u, vsg 1.0 V from VREF
xpe8 bot8 denb pd8 VREF sg13_lv_pmos w=12u l=0.13u ng=3
xne8 bot8 den nd8 AVSS sg13_lv_nmos w=6u l=0.13u ng=2
xnd8 nd8 db8 AVSS AVSS sg13_lv_nmos w=6u l=0.13u ng=2   ; 256/512 of 12u
xb8n db8 D8 AVSS AVSS sg13_lv_nmos w=1u l=0.13u   ; 18u of driver gates
xb8p db8 D8 AVDD AVDD sg13_lv_pmos w=2u l=0.13u

* bit 7
xsn7 AIN tg bot7 AVSS sg13_lv_nmos w=30u l=0.13u ng=6   ; 128/1024 of the 240u switch
xsp7 AIN tgb bot7 AVDD sg13_lv_pmos w=75u l=0.13u ng=14
xpd7 pd7 db7 VREF VREF sg13_lv_pmos w=6u l=0.13u ng=2   ; 128/512 of 24u, vsg 1.0 V from VREF
xpe7 bot7 denb pd7 VREF sg13_lv_pmos w=6u l=0.13u ng=2
xne7 bot7 den nd7 AVSS sg13_lv_nmos w=3u l=0.13u ng=1
xnd7 nd7 db7 AVSS AVSS sg13_lv_nmos w=3u l=0.13u ng=1   ; 128/512 of 12u
xb7n db7 D7 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u   ; 9u of driver gates
xb7p db7 D7 AVDD AVDD sg13_lv_pmos w=1u l=0.13u

* bit 6
xsn6 AIN tg bot6 AVSS sg13_lv_nmos w=15u l=0.13u ng=3   ; 64/1024 of the 240u switch
xsp6 AIN tgb bot6 AVDD sg13_lv_pmos w=37.5u l=0.13u ng=7
xpd6 pd6 db6 VREF VREF sg13_lv_pmos w=3u l=0.13u ng=1   ; 64/512 of 24u, vsg 1.0 V from VREF
xpe6 bot6 denb pd6 VREF sg13_lv_pmos w=3u l=0.13u ng=1
xne6 bot6 den nd6 AVSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xnd6 nd6 db6 AVSS AVSS sg13_lv_nmos w=1.5u l=0.13u ng=1   ; 64/512 of 12u
xb6n db6 D6 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xb6p db6 D6 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u

* bit 5
xsn5 AIN tg bot5 AVSS sg13_lv_nmos w=7.5u l=0.13u ng=2   ; 32/1024 of the 240u switch
xsp5 AIN tgb bot5 AVDD sg13_lv_pmos w=18.75u l=0.13u ng=4
xpd5 pd5 db5 VREF VREF sg13_lv_pmos w=1.5u l=0.13u ng=1   ; 32/512 of 24u, vsg 1.0 V from VREF
xpe5 bot5 denb pd5 VREF sg13_lv_pmos w=1.5u l=0.13u ng=1
xne5 bot5 den nd5 AVSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xnd5 nd5 db5 AVSS AVSS sg13_lv_nmos w=0.75u l=0.13u ng=1   ; 32/512 of 12u
xb5n db5 D5 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xb5p db5 D5 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u

* bit 4
xsn4 AIN tg bot4 AVSS sg13_lv_nmos w=3.75u l=0.13u ng=1   ; 16/1024 of the 240u switch
xsp4 AIN tgb bot4 AVDD sg13_lv_pmos w=9.38u l=0.13u ng=2
xpd4 pd4 db4 VREF VREF sg13_lv_pmos w=0.75u l=0.13u ng=1   ; 16/512 of 24u, vsg 1.0 V from VREF
xpe4 bot4 denb pd4 VREF sg13_lv_pmos w=0.75u l=0.13u ng=1
xne4 bot4 den nd4 AVSS sg13_lv_nmos w=0.38u l=0.13u ng=1
xnd4 nd4 db4 AVSS AVSS sg13_lv_nmos w=0.38u l=0.13u ng=1   ; 16/512 of 12u
xb4n db4 D4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xb4p db4 D4 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u

* bit 3
xsn3 AIN tg bot3 AVSS sg13_lv_nmos w=1.88u l=0.13u ng=1   ; 8/1024 of the 240u switch
xsp3 AIN tgb bot3 AVDD sg13_lv_pmos w=4.69u l=0.13u ng=1
xpd3 pd3 db3 VREF VREF sg13_lv_pmos w=0.38u l=0.13u ng=1   ; 8/512 of 24u, vsg 1.0 V from VREF
xpe3 bot3 denb pd3 VREF sg13_lv_pmos w=0.38u l=0.13u ng=1
xne3 bot3 den nd3 AVSS sg13_lv_nmos w=0.19u l=0.13u ng=1
xnd3 nd3 db3 AVSS AVSS sg13_lv_nmos w=0.19u l=0.13u ng=1   ; 8/512 of 12u
xb3n db3 D3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xb3p db3 D3 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u

* bit 2
xsn2 AIN tg bot2 AVSS sg13_lv_nmos w=0.94u l=0.13u ng=1   ; 4/1024 of the 240u switch
xsp2 AIN tgb bot2 AVDD sg13_lv_pmos w=2.34u l=0.13u ng=1
xpd2 pd2 db2 VREF VREF sg13_lv_pmos w=0.19u l=0.13u ng=1   ; 4/512 of 24u, vsg 1.0 V from VREF
xpe2 bot2 denb pd2 VREF sg13_lv_pmos w=0.19u l=0.13u ng=1
xne2 bot2 den nd2 AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xnd2 nd2 db2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xb2n db2 D2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xb2p db2 D2 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u

* bit 1
xsn1 AIN tg bot1 AVSS sg13_lv_nmos w=0.47u l=0.13u ng=1   ; 2/1024 of the 240u switch
xsp1 AIN tgb bot1 AVDD sg13_lv_pmos w=1.17u l=0.13u ng=1
xpd1 pd1 db1 VREF VREF sg13_lv_pmos w=0.15u l=0.13u ng=1
xpe1 bot1 denb pd1 VREF sg13_lv_pmos w=0.15u l=0.13u ng=1
xne1 bot1 den nd1 AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xnd1 nd1 db1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xb1n db1 D1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xb1p db1 D1 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u

* bit 0
xsn0 AIN tg bot0 AVSS sg13_lv_nmos w=0.23u l=0.13u ng=1   ; 1/1024 of the 240u switch
xsp0 AIN tgb bot0 AVDD sg13_lv_pmos w=0.59u l=0.13u ng=1
xpd0 pd0 db0 VREF VREF sg13_lv_pmos w=0.15u l=0.13u ng=1
xpe0 bot0 denb pd0 VREF sg13_lv_pmos w=0.15u l=0.13u ng=1
xne0 bot0 den nd0 AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xnd0 nd0 db0 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xb0n db0 D0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xb0p db0 D0 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u

* dummy
xsnd AIN tg botd AVSS sg13_lv_nmos w=0.23u l=0.13u ng=1   ; 1/1024 of the 240u switch
xspd AIN tgb botd AVDD sg13_lv_pmos w=0.59u l=0.13u ng=1
xpdd pdd dbd VREF VREF sg13_lv_pmos w=0.15u l=0.13u ng=1
xped botd denb pdd VREF sg13_lv_pmos w=0.15u l=0.13u ng=1
xned botd den ndd AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xndd ndd dbd AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbdn dbd DUM AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xbdp dbd DUM AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u
.ends
