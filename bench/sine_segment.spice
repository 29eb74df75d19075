* one segment of the coherent sine; bench/sine.tcl sets amplitude, fin, phase and the number of
* conversions, and includes the controller
.include bench/converter.spice

* background loop off
vbg bg_en 0 0

vavdd avdd 0 pwl(0 0 100n {vdd})
vinp ainp_src 0 sin(0.5 {amplitude/2} {fin} 0 0 {phase})
vinn ainn_src 0 sin(0.5 {-amplitude/2} {fin} 0 0 {phase})
rinp ainp_src ainp 25
rinn ainn_src ainn 25

* power-up and calibration, then the segment's conversions
.csparam conversions={conversions} tstop={2.9u + conversions * 1u}

.control
save dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n $&tstop 0 2n
linearize dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
let step = 0.5n
.endc
.include bench/readout.spice
