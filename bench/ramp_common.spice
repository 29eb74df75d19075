* eight-point ramp after power-up: supply, inputs, transient, figures and readout
* The including deck drives bg_en, and a node that it saves in an earlier control block is
* linearized with the rest.
vavdd avdd 0 pwl(0 0 100n {vdd})

* Conversion k converts -0.875 + 0.25 k of VREF plus 15/16 LSB. The measured transitions lie
* -0.5 to +0.5 LSB from the ideal ones over the corners, set by the trim's residual, so every
* input lies 0.31 to 0.56 LSB from the nearest transition and a smaller shift moves no code.
* Each ramp point is held until 5 ns after the sampling edge (f4), the stated input hold time,
* and the input then jumps to the opposite full scale for the rest of the conversion, so a
* held sample that leaks away shows up as a code error.
vinp ainp_src 0 pwl(0 0.063416 3161.25n 0.063416 3161.35n 1.000000 3906.25n 1.000000 3906.35n 0.188416
+ 4161.25n 0.188416 4161.35n 1.000000 4906.25n 1.000000 4906.35n 0.313416 5161.25n 0.313416 5161.35n 1.000000
+ 5906.25n 1.000000 5906.35n 0.438416 6161.25n 0.438416 6161.35n 1.000000 6906.25n 1.000000 6906.35n 0.563416
+ 7161.25n 0.563416 7161.35n 0.000000 7906.25n 0.000000 7906.35n 0.688416 8161.25n 0.688416 8161.35n 0.000000
+ 8906.25n 0.000000 8906.35n 0.813416 9161.25n 0.813416 9161.35n 0.000000 9906.25n 0.000000 9906.35n 0.938416
+ 10161.25n 0.938416 10161.35n 0.000000)
vinn ainn_src 0 pwl(0 0.936584 3161.25n 0.936584 3161.35n 0.000000 3906.25n 0.000000 3906.35n 0.811584
+ 4161.25n 0.811584 4161.35n 0.000000 4906.25n 0.000000 4906.35n 0.686584 5161.25n 0.686584 5161.35n 0.000000
+ 5906.25n 0.000000 5906.35n 0.561584 6161.25n 0.561584 6161.35n 0.000000 6906.25n 0.000000 6906.35n 0.436584
+ 7161.25n 0.436584 7161.35n 1.000000 7906.25n 1.000000 7906.35n 0.311584 8161.25n 0.311584 8161.35n 1.000000
+ 8906.25n 1.000000 8906.35n 0.186584 9161.25n 0.186584 9161.35n 1.000000 9906.25n 1.000000 9906.35n 0.061584
+ 10161.25n 0.061584 10161.35n 1.000000)
rinp ainp_src ainp 25
rinn ainn_src ainn 25

.control
save smp cal_done dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vavdd#branch vvref#branch
tran 0.5n 10.9u 0 2n
let charge = integ(-vavdd#branch)
let refcharge = integ(-vvref#branch)
linearize
let step = 0.5n
let level = dvdd / 2

* calibration length from reset release
let below = mean(cal_done lt level) * length(cal_done)
let cal_cycles = (below * step - trst) / tclk
echo "cal_cycles = $&cal_cycles"

* bottom plates stay driven through the trim search
let release = floor(trst / step)
let smp_cal_ns = mean(smp[release,below] gt level) * (below - release) * step * 1e9
echo "smp_cal_ns = $&smp_cal_ns"

* supply current over six conversions
let first = floor(3906.25n / step)
let last = floor(9906.25n / step)
let iavdd_ua = (charge[last] - charge[first]) / (6u) * 1e6
echo "iavdd_ua = $&iavdd_ua"
let ivref_ua = (refcharge[last] - refcharge[first]) / (6u) * 1e6
echo "ivref_ua = $&ivref_ua"

let conversions = 8
.endc
.include bench/readout.spice
