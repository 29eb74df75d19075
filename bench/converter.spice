* whole converter: supplies, clock, reset, controller and analog top
* The benches that include this define AVDD (node avdd), the inputs ainp, ainn and the background
* enable bg_en, and include the controller (bench/esker_ctrl.spice) first.
.include analog/esker_adc.spice

* KLU is faster for this matrix; it is kept out of the .noise benches, where it breaks
.option klu
.param tclk=62.5n trst=1.1u rref=2
.csparam tclk={tclk} trst={trst} dvdd={dvdd} vdd={vdd}

* reference and logic supply, up at 100 ns like AVDD
vvref vref_src 0 pwl(0 0 100n {vref})
rvref vref_src vref {rref}
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* clock through 50 ohm, edges at tclk/2 + n tclk
vclk clk_src 0 pulse(0 {dvdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50

* no stored code
vtrimld trim_ld 0 0
vtrimin4 trim_in4 0 0
vtrimin3 trim_in3 0 0
vtrimin2 trim_in2 0 0
vtrimin1 trim_in1 0 0
vtrimin0 trim_in0 0 0

* reset released 1 us after the supplies
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {dvdd})
rrst rst_src rst_n 50

xadc ainp ainn clk cmp_en smp smpt cal_done
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ cmp vref avdd 0 esker_adc
