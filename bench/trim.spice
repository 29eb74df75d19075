* trim bench body: power-up, trim search, offset after and before trim
* bench/trim.tcl includes it after signoff's header and netlist and the controller, and sets
* tstepmax, the transient's step limit

.param tclk=62.5n trst=1.1u
.csparam tclk={tclk} trst={trst} dvdd={dvdd} tstepmax={tstepmax}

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

* comparator clock runs throughout; the controller's clock is stopped after cal_done by a
* second source in series, so the trim code holds while the comparator keeps deciding
vclk clk_src 0 pulse(0 {dvdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk_latch 50
vgate clk_src clk_gate pwl(0 0 2878n 0 2880n {dvdd})
rclkc clk_gate clk 50

* latch enable: the controller's own through the search, so the latch decides only where the
* search uses a decision, as in the converter; high once the controller's clock has stopped,
* because the stopped controller would hold it low
vread read_src 0 pwl(0 0 2878n 0 2878.1n {dvdd})
aenin [cmp_en read_src] [d_en_search d_en_read] en_in
.model en_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
aenor [d_en_search d_en_read] d_en en_or
.model en_or d_or rise_delay=10p fall_delay=10p
aenout [d_en] [en] en_out
.model en_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p

* reset released 1 us after the supplies, asserted again to clear the trim for the second staircase
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {dvdd} 4135n {dvdd} 4135.1n 0)
rrst rst_src rst_n 50

* differential test voltage in series with vcm, half of it on each side, one level a decision:
* zero in the search, steps of 0.25 mV within +-2 mV with the trim applied, then steps of 2 mV
* within +-12 mV with the trim cleared, with one coarse level beyond each end
* Each level starts on a falling clock edge, 29 ns before its decision. The levels include
* +-1.5 mV, so a residual beyond the 1.5 mV limit never reads inside it.
vtest swp_a vcm pwl(0 0 2900n 0 2900.1n -2m
+ 3000n -2m 3000.1n -1m
+ 3062.5n -1m 3062.6n -0.875m
+ 3125n -0.875m 3125.1n -0.75m
+ 3187.5n -0.75m 3187.6n -0.625m
+ 3250n -0.625m 3250.1n -0.5m
+ 3312.5n -0.5m 3312.6n -0.375m
+ 3375n -0.375m 3375.1n -0.25m
+ 3437.5n -0.25m 3437.6n -0.125m
+ 3500n -0.125m 3500.1n 0m
+ 3562.5n 0m 3562.6n 0.125m
+ 3625n 0.125m 3625.1n 0.25m
+ 3687.5n 0.25m 3687.6n 0.375m
+ 3750n 0.375m 3750.1n 0.5m
+ 3812.5n 0.5m 3812.6n 0.625m
+ 3875n 0.625m 3875.1n 0.75m
+ 3937.5n 0.75m 3937.6n 0.875m
+ 4000n 0.875m 4000.1n 1m
+ 4062.5n 1m 4062.6n 2m
+ 4135n 2m 4135.1n -15m
+ 4250n -15m 4250.1n -9m
+ 4312.5n -9m 4312.6n -6m
+ 4375n -6m 4375.1n -5m
+ 4437.5n -5m 4437.6n -4m
+ 4500n -4m 4500.1n -3m
+ 4562.5n -3m 4562.6n -2m
+ 4625n -2m 4625.1n -1m
+ 4687.5n -1m 4687.6n 0m
+ 4750n 0m 4750.1n 1m
+ 4812.5n 1m 4812.6n 2m
+ 4875n 2m 4875.1n 3m
+ 4937.5n 3m 4937.6n 4m
+ 5000n 4m 5000.1n 5m
+ 5062.5n 5m 5062.6n 6m
+ 5125n 6m 5125.1n 9m
+ 5187.5n 9m 5187.6n 15m)
ediffn swn_a vcm swp_a vcm -1

xvcm vref vcm fast avdd 0 esker_vcm

* buffer's start-up leg on until the trim search ends, as in the analog top
xfastn fast cal_done 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfastp fast cal_done avdd avdd sg13_lv_pmos w=1u l=0.13u

xswp swp_a topp smpt avdd 0 esker_tgsw
xswn swn_a topn smpt avdd 0 esker_tgsw

* top-plate loads of the dac, one ct each
xctp topp 0 cap_cmim w=38.5u l=38.5u
xctn topn 0 cap_cmim w=38.5u l=38.5u

xcomp topp topn clk_latch en
+ tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ cmp vref avdd 0 esker_comp

.control
save topp topn cmp cal_done trim4 trim3 trim2 trim1 trim0
tran 0.5n 5.26u 0 $&tstepmax
linearize topp topn cmp cal_done trim4 trim3 trim2 trim1 trim0
let step = 0.5n
let level = dvdd / 2
let diff = 1000 * (topp - topn)

* trim code as the controller left it
let done = cal_done[floor(3000n / step)] gt level
let index = floor(4100n / step)
let code = 16*(trim4[index] gt level) + 8*(trim3[index] gt level) + 4*(trim2[index] gt level)
let code = code + 2*(trim1[index] gt level) + (trim0[index] gt level)
echo "trim code $&code cal_done $&done" > trim_code.txt

* decisions: input 2 ns before the rising edge, output 40 ns later
* The first decision of each staircase comes 68 and 84 ns after its jump, and edge 66 falls in
* the reset.
shell rm -f trim_after.txt trim_before.txt
let edge = 47
while edge < 84
  let at = floor((tclk/2 + edge * tclk - 2n) / step)
  let late = floor((tclk/2 + edge * tclk + 40n) / step)
  let input = diff[at]
  let decision = cmp[late] gt level
  if edge < 66
    echo "$&input $&decision" >> trim_after.txt
  end
  if edge > 66
    echo "$&input $&decision" >> trim_before.txt
  end
  let edge = edge + 1
end

* simulation time of this run, for the table of bench times
rusage all
.endc
