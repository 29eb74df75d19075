esker-trim trim_cm: trim found at VCM, offsets measured at the common mode of conversion
.include bench/esker_ctrl.spice

* the settings under which every trim sample ran through before the latch enable
.option method=gear reltol=1e-4

.param tclk=62.5n trst=1.1u gain=0.96
.param shift={gain * (vref / 2 - vic)}
.csparam tclk={tclk} trst={trst} dvdd={dvdd} shift={shift} vic={vic}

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

* comparator clock throughout, the controller's clock stopped after cal_done
vclk clk_src 0 pulse(0 {dvdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk_latch 50
vgate clk_src clk_gate pwl(0 0 2878n 0 2880n {dvdd})
rclkc clk_gate clk 50
vhigh high 0 {dvdd}

* reset released 1 us after the supplies, asserted again to clear the trim for the second ramp
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {dvdd} 5050n {dvdd} 5050.1n 0)
rrst rst_src rst_n 50

* The top plates sit on VCM through the search. From 2900 ns they carry the common-mode shift
* that a converter input at vic gives the top plates during conversion, with the fine ramp of
* +-4 mV and then the coarse ramp of +-30 mV on top of it.
vshift vcm_shift vcm pwl(0 0 2900n 0 2900.1n {shift})
vdiffp swp_a vcm_shift pwl(0 0 2900n 0 2900.1n -2m 5025n 2m 5050n 2m 5050.1n -15m 5100n -15m 6975n 15m)
vdiffn swn_a vcm_shift pwl(0 0 2900n 0 2900.1n 2m 5025n -2m 5050n -2m 5050.1n 15m 5100n 15m 6975n -15m)

xvcm vref vcm fast avdd 0 esker_vcm

* buffer's start-up leg on until the trim search ends, as in the analog top
xfastn fast cal_done 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfastp fast cal_done avdd avdd sg13_lv_pmos w=1u l=0.13u

xswp swp_a topp smpt avdd 0 esker_tgsw
xswn swn_a topn smpt avdd 0 esker_tgsw
xctp topp 0 cap_cmim w=38.5u l=38.5u
xctn topn 0 cap_cmim w=38.5u l=38.5u

xcomp topp topn clk_latch high
+ tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ cmp vref avdd 0 esker_comp

.control
save topp topn cmp cal_done trim4 trim3 trim2 trim1 trim0
tran 0.5n 7u 0 1n
linearize topp topn cmp cal_done trim4 trim3 trim2 trim1 trim0
let step = 0.5n
let level = dvdd / 2
let diff = 1000 * (topp - topn)

* common mode of the comparator inputs during the fine ramp
let middle = floor(4000n / step)
let top_cm_v = (topp[middle] + topn[middle]) / 2
echo "top_cm_v = $&top_cm_v"

let done = cal_done[floor(3000n / step)] gt level
let index = floor(4500n / step)
let code = 16*(trim4[index] gt level) + 8*(trim3[index] gt level) + 4*(trim2[index] gt level)
let code = code + 2*(trim1[index] gt level) + (trim0[index] gt level)
echo "trim code $&code cal_done $&done" > trim_code.txt

* decisions: input 2 ns before the rising edge, output 40 ns later, none within 100 ns of a jump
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
rusage all
.endc
.end
