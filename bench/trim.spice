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

* reset released 1 us after the supplies, asserted again to clear the trim for the second search
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {dvdd} 3375n {dvdd} 3375.1n 0)
rrst rst_src rst_n 50

* differential test voltage in series with vcm, half of it on each side: zero in the search, then
* a binary search of the trip point with the trim applied and one more after the reset that
* clears it. As in the delay deck of the model, a charge pump moves each estimate at the falling
* edge after a decision, down after a high decision and up after a low one, by a step that halves
* at every decision: 2 mV down to 62.5 uV after trim, 16 mV down to 0.5 mV before it. The trip
* point then lies within the last step of the estimate.
vpumpa pumpa 0 pwl(0 0
+ 3000n 0 3000.1n 2m 3001.1n 2m 3001.2n 0
+ 3062.5n 0 3062.6n 1m 3063.6n 1m 3063.7n 0
+ 3125n 0 3125.1n 0.5m 3126.1n 0.5m 3126.2n 0
+ 3187.5n 0 3187.6n 0.25m 3188.6n 0.25m 3188.7n 0
+ 3250n 0 3250.1n 0.125m 3251.1n 0.125m 3251.2n 0
+ 3312.5n 0 3312.6n 0.0625m 3313.6n 0.0625m 3313.7n 0)
vpumpb pumpb 0 pwl(0 0
+ 3500n 0 3500.1n 16m 3501.1n 16m 3501.2n 0
+ 3562.5n 0 3562.6n 8m 3563.6n 8m 3563.7n 0
+ 3625n 0 3625.1n 4m 3626.1n 4m 3626.2n 0
+ 3687.5n 0 3687.6n 2m 3688.6n 2m 3688.7n 0
+ 3750n 0 3750.1n 1m 3751.1n 1m 3751.2n 0
+ 3812.5n 0 3812.6n 0.5m 3813.6n 0.5m 3813.7n 0)
bpumpa 0 esta i = {1p / 1.1n} * v(pumpa) * (v(cmp) > {vdd / 2} ? -1 : 1)
cesta esta 0 1p
resta esta 0 1e15
bpumpb 0 estb i = {1p / 1.1n} * v(pumpb) * (v(cmp) > {vdd / 2} ? -1 : 1)
cestb estb 0 1p
restb estb 0 1e15
vselect select 0 pwl(0 0 3375n 0 3375.1n 1)
etestp swp_a vcm vol='(v(esta) * (1 - v(select)) + v(estb) * v(select)) / 2'
etestn swn_a vcm vol='-(v(esta) * (1 - v(select)) + v(estb) * v(select)) / 2'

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

.csparam reach_after={2m * (1 - 0.5^6) * 2} reach_before={16m * (1 - 0.5^6) * 2}

.control
save topp topn cmp cal_done trim4 trim3 trim2 trim1 trim0 esta estb
tran 0.5n 3.85u 0 $&tstepmax

* trim code as the controller left it
let level = dvdd / 2
meas tran done find v(cal_done) at=3000n
meas tran sign find v(trim4) at=3300n
meas tran bit3 find v(trim3) at=3300n
meas tran bit2 find v(trim2) at=3300n
meas tran bit1 find v(trim1) at=3300n
meas tran bit0 find v(trim0) at=3300n
let code = 16*(sign gt level) + 8*(bit3 gt level) + 4*(bit2 gt level) + 2*(bit1 gt level) + (bit0 gt level)
let finished = done gt level
echo "trim code $&code cal_done $&finished" > trim_code.txt

* estimates after the last move of each search, in mV, with the reach of the search
meas tran after find v(esta) at=3330n
meas tran before find v(estb) at=3830n
let after_mv = 1000 * after
let before_mv = 1000 * before
let after_reach = 1000 * reach_after
let before_reach = 1000 * reach_before
echo "after $&after_mv $&after_reach" > trim_search.txt
echo "before $&before_mv $&before_reach" >> trim_search.txt

* simulation time of this run, for the table of bench times
rusage all
.endc
