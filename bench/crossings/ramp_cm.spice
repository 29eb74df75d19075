esker-trim ramp_cm: the 8-point ramp at input common mode vic, with VCM moved by vcm_shift
.include bench/esker_ctrl.spice

* analog top of analog/esker_adc.spice with a bench source between the VCM buffer and the top
* switches
.subckt esker_adc_cm AINP AINN CLK CMP_EN SMP SMPT CAL_DONE
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ CMP VREF AVDD AVSS
xdacp AINP TOPP DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 AVSS SMP VREF AVDD AVSS esker_cdac
xdacn AINN TOPN DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 AVDD SMP VREF AVDD AVSS esker_cdac
xswp VCM TOPP SMPT AVDD AVSS esker_tgsw
xswn VCM TOPN SMPT AVDD AVSS esker_tgsw
xvcm VREF VCMBUF FAST AVDD AVSS esker_vcm
xfastn FAST CAL_DONE AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u
xfastp FAST CAL_DONE AVDD AVDD sg13_lv_pmos w=1u l=0.13u
vshift VCM VCMBUF {vcm_shift}
xcomp TOPP TOPN CLK CMP_EN
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ CMP VREF AVDD AVSS esker_comp
.ends esker_adc_cm

* supplies, clock and reset as in bench/converter.spice
.option klu
.param tclk=62.5n trst=1.1u
.csparam tclk={tclk} trst={trst} dvdd={dvdd} vdd={vdd} vic={vic} vcm_shift={vcm_shift}
vavdd avdd 0 pwl(0 0 100n {vdd})

* background loop off, no stored code
vbg bg_en 0 0
vtrimld trim_ld 0 0
vtrimin4 trim_in4 0 0
vtrimin3 trim_in3 0 0
vtrimin2 trim_in2 0 0
vtrimin1 trim_in1 0 0
vtrimin0 trim_in0 0 0

vvref vref_src 0 pwl(0 0 100n {vref})
rvref vref_src vref 2
vdvdd dvdd 0 pwl(0 0 100n {dvdd})
vclk clk_src 0 pulse(0 {dvdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {dvdd})
rrst rst_src rst_n 50

xadc ainp ainn clk cmp_en smp smpt cal_done
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ cmp vref avdd 0 esker_adc_cm

* inputs of bench/ramp_common.spice, about 0.5 V, moved to vic by a common source under both
vcommon common 0 {vic - 0.5}
vinp ainp_src common pwl(0 0.062988 3161.25n 0.062988 3161.35n 1.000000 3906.25n 1.000000 3906.35n 0.187988
+ 4161.25n 0.187988 4161.35n 1.000000 4906.25n 1.000000 4906.35n 0.312988 5161.25n 0.312988 5161.35n 1.000000
+ 5906.25n 1.000000 5906.35n 0.437988 6161.25n 0.437988 6161.35n 1.000000 6906.25n 1.000000 6906.35n 0.562988
+ 7161.25n 0.562988 7161.35n 0.000000 7906.25n 0.000000 7906.35n 0.687988 8161.25n 0.687988 8161.35n 0.000000
+ 8906.25n 0.000000 8906.35n 0.812988 9161.25n 0.812988 9161.35n 0.000000 9906.25n 0.000000 9906.35n 0.937988
+ 10161.25n 0.937988 10161.35n 0.000000)
vinn ainn_src common pwl(0 0.937012 3161.25n 0.937012 3161.35n 0.000000 3906.25n 0.000000 3906.35n 0.812012
+ 4161.25n 0.812012 4161.35n 0.000000 4906.25n 0.000000 4906.35n 0.687012 5161.25n 0.687012 5161.35n 0.000000
+ 5906.25n 0.000000 5906.35n 0.562012 6161.25n 0.562012 6161.35n 0.000000 6906.25n 0.000000 6906.35n 0.437012
+ 7161.25n 0.437012 7161.35n 1.000000 7906.25n 1.000000 7906.35n 0.312012 8161.25n 0.312012 8161.35n 1.000000
+ 8906.25n 1.000000 8906.35n 0.187012 9161.25n 0.187012 9161.35n 1.000000 9906.25n 1.000000 9906.35n 0.062012
+ 10161.25n 0.062012 10161.35n 1.000000)
rinp ainp_src ainp 25
rinn ainn_src ainn 25

.control
save smp cal_done dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vavdd#branch
save trim4 trim3 trim2 trim1 trim0 xadc.topp xadc.topn
tran 0.5n 10.9u 0 2n
let charge = integ(-vavdd#branch)
linearize charge smp cal_done dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ trim4 trim3 trim2 trim1 trim0 xadc.topp xadc.topn
let step = 0.5n
let level = dvdd / 2

let below = mean(cal_done lt level) * length(cal_done)
let cal_cycles = (below * step - trst) / tclk
echo "cal_cycles = $&cal_cycles"

let first = floor(3906.25n / step)
let last = floor(9906.25n / step)
let iavdd_ua = (charge[last] - charge[first]) / (6u) * 1e6
echo "iavdd_ua = $&iavdd_ua"

let index = floor(3000n / step)
let code = 16*(trim4[index] gt level) + 8*(trim3[index] gt level) + 4*(trim2[index] gt level)
let code = code + 2*(trim1[index] gt level) + (trim0[index] gt level)
echo "trim_code = $&code"

* comparator common mode 2 ns before the last trial of the fourth conversion, where the top
* plates have nearly met
let edge = floor((2906.25n + 3u + 14 * tclk - 2n) / step)
let top_cm_v = (v(xadc.topp)[edge] + v(xadc.topn)[edge]) / 2
echo "top_cm_v = $&top_cm_v"

let conversions = 8
.endc
.include bench/readout.spice
.end
