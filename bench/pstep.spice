esker-trim pstep: quarter-scale input, 60 mV AVDD steps at the msb, middle and lsb trials
.include bench/esker_ctrl.spice
.include bench/converter.spice

* the step moves AVDD toward the middle of its range, so it stays within 1.08..1.32 V
.param dstep={vdd < 1.1 ? 0.06 : -0.06}

* conversion 0 is the reference; 1, 2 and 3 see the step 10 ns before the decisions of
* bit 9 (f5), bit 5 (f9) and bit 0 (f14), and AVDD returns after dvalid
* background loop off
vbg bg_en 0 0

vavdd avdd 0 pwl(0 0 100n {vdd}
+ 4208.75n {vdd} 4209.75n {vdd+dstep} 4863.75n {vdd+dstep} 4864.75n {vdd}
+ 5458.75n {vdd} 5459.75n {vdd+dstep} 5863.75n {vdd+dstep} 5864.75n {vdd}
+ 6771.25n {vdd} 6772.25n {vdd+dstep} 6863.75n {vdd+dstep} 6864.75n {vdd})

* quarter scale plus 15/16 lsb, about half an lsb from the measured transitions, as in the ramp
vinp ainp_src 0 {0.5 + (0.5 + 1.875/1024)/2}
vinn ainn_src 0 {0.5 - (0.5 + 1.875/1024)/2}
rinp ainp_src ainp 25
rinn ainn_src ainn 25

.control
save dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n 6.9u 0 2n
linearize dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
let step = 0.5n
let conversions = 4
.endc
.include bench/readout.spice
.end
