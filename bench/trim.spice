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

* the latch enable is tied high, because the stopped controller would hold it low
vhigh high 0 {dvdd}

* reset released 1 us after the supplies, asserted again to clear the trim for the second ramp
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {dvdd} 5050n {dvdd} 5050.1n 0)
rrst rst_src rst_n 50

* differential test voltage in series with vcm: zero during calibration, then a fine ramp of
* +-4 mV with the trim applied, then a coarse ramp of +-30 mV with the trim cleared
vdiffp swp_a vcm pwl(0 0 2900n 0 2900.1n -2m 5025n 2m 5050n 2m 5050.1n -15m 5100n -15m 6975n 15m)
vdiffn swn_a vcm pwl(0 0 2900n 0 2900.1n 2m 5025n -2m 5050n -2m 5050.1n 15m 5100n 15m 6975n -15m)

xvcm vref vcm fast avdd 0 esker_vcm

* buffer's start-up leg on until the trim search ends, as in the analog top
xfastn fast cal_done 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfastp fast cal_done avdd avdd sg13_lv_pmos w=1u l=0.13u

xswp swp_a topp smpt avdd 0 esker_tgsw
xswn swn_a topn smpt avdd 0 esker_tgsw

* top-plate loads of the dac, one ct each
xctp topp 0 cap_cmim w=38.5u l=38.5u
xctn topn 0 cap_cmim w=38.5u l=38.5u

xcomp topp topn clk_latch high
+ tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ cmp vref avdd 0 esker_comp

.control
save topp topn cmp cal_done trim4 trim3 trim2 trim1 trim0
tran 0.5n 7u 0 $&tstepmax
linearize topp topn cmp cal_done trim4 trim3 trim2 trim1 trim0
let step = 0.5n
let level = dvdd / 2
let diff = 1000 * (topp - topn)

* trim code as the controller left it
let done = cal_done[floor(3000n / step)] gt level
let index = floor(4500n / step)
let code = 16*(trim4[index] gt level) + 8*(trim3[index] gt level) + 4*(trim2[index] gt level)
let code = code + 2*(trim1[index] gt level) + (trim0[index] gt level)
echo "trim code $&code cal_done $&done" > trim_code.txt

* decisions: input 2 ns before the rising edge, output 40 ns later; edges less than 100 ns
* after a jump of the test voltage are left out while the top plates settle
shell rm -f trim_after.txt trim_before.txt
let edge = 48
while edge < 111
  let at = floor((tclk/2 + edge * tclk - 2n) / step)
  let late = floor((tclk/2 + edge * tclk + 40n) / step)
  let input = diff[at]
  let decision = cmp[late] gt level
  if edge < 80
    echo "$&input $&decision" >> trim_after.txt
  end
  if edge > 81
    echo "$&input $&decision" >> trim_before.txt
  end
  let edge = edge + 1
end

* simulation time of this run, for the table of bench times
rusage all
.endc
