esker_comp input-referred noise
* ngspice devices are silent in transient and there is no periodic noise analysis, so this is an
* estimate from .noise: the preamp in its linear state with the precharged latch as load, plus the
* latch's own noise over its integration window, referred to the input through the preamp gain

* supplies and inputs, source resistors noiseless so that only the comparator counts
vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vdiff diff 0 0 ac 1
einp inps 0 vol='0.6 + v(diff)/2'
einn inns 0 vol='0.6 - v(diff)/2'
rinp inps inp 1k noisy=0
rinn inns inn 1k noisy=0
vclk clk 0 0
vtp15 tp15 0 0
vtn15 tn15 0 0
vtp14 tp14 0 0
vtn14 tn14 0 0
vtp13 tp13 0 0
vtn13 tn13 0 0
vtp12 tp12 0 0
vtn12 tn12 0 0
vtp11 tp11 0 0
vtn11 tn11 0 0
vtp10 tp10 0 0
vtn10 tn10 0 0
vtp9 tp9 0 0
vtn9 tn9 0 0
vtp8 tp8 0 0
vtn8 tn8 0 0
vtp7 tp7 0 0
vtn7 tn7 0 0
vtp6 tp6 0 0
vtn6 tn6 0 0
vtp5 tp5 0 0
vtn5 tn5 0 0
vtp4 tp4 0 0
vtn4 tn4 0 0
vtp3 tp3 0 0
vtn3 tn3 0 0
vtp2 tp2 0 0
vtn2 tn2 0 0
vtp1 tp1 0 0
vtn1 tn1 0 0
vtp0 tp0 0 0
vtn0 tn0 0 0

xdut inp inn clk 0 tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0 tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0 cmp vref avdd 0 esker_comp
ccmp cmp 0 20f

* replica of the latch input devices, sizes as in esker_latch
vlatchcm lcm 0 0.8
vlatchtop ltop 0 {vdd}
xlatchin ltop lcm ltail 0 sg13_lv_nmos w=4u l=0.13u ng=4
xlatchin2 ltop lcm ltail 0 sg13_lv_nmos w=4u l=0.13u ng=4
xlatchtail ltail ltop 0 0 sg13_lv_nmos w=0.6u l=0.13u

.control
* latch input device at the start of evaluation
op
let latchgm = @n.xlatchin.nsg13_lv_nmos[gm]
let latchid = @n.xlatchin.nsg13_lv_nmos[ids]
* drain node: junction and overlap, as much again from the regeneration device, and 2.2 fF of cap_cmim
let latchcap = 2 * (@n.xlatchin.nsg13_lv_nmos[cjd] + @n.xlatchin.nsg13_lv_nmos[cgdol]) + 2.2e-15
set gmv = $&latchgm
set idv = $&latchid
set capv = $&latchcap

ac dec 20 1e3 1e11
let gain = abs(v(xdut.outp) - v(xdut.outn))
meas ac gainlow find gain at=1e3
set gainv = $&gainlow

noise v(xdut.outp, xdut.outn) vdiff dec 20 1e3 1e11
setplot noise2
let preamp = onoise_total / $gainv
set preampv = $&preamp

* latch: pair current noise integrated on the drain nodes while they fall by one threshold (0.4 V)
let kt = 1.380649e-23 * ($temp + 273.15)
let tint = $capv * 0.4 / $idv
let latch = sqrt(4 * kt / ($gmv * tint)) / $gainv
let total = 1e6 * sqrt($preampv^2 + latch^2)
let preampuv = 1e6 * $preampv
let latchuv = 1e6 * latch

print preampuv latchuv tint
echo comp_uvrms = $&total

* simulation time of this run, for the table of bench times
rusage all
.endc
.end
