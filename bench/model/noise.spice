* comparator input-referred noise at vcm
* As in the noise bench: .noise of the preamp in its linear state with the precharged latch as
* load, and the latch's own noise over its integration window, referred to the input through
* the preamp gain. The default sparse solver is kept, because KLU breaks .noise.

vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vdiff diff 0 0 ac 1
einp inps 0 vol='vcm + v(diff)/2'
einn inns 0 vol='vcm - v(diff)/2'
rinp inps inp 1k noisy=0
rinn inns inn 1k noisy=0
vclk clk 0 0

xdut inp inn clk 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp vref avdd 0 esker_comp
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

* latch: pair current noise integrated on the drain nodes while they fall by one threshold (0.4 V)
let kt = 1.380649e-23 * ($temp + 273.15)
let tint = $capv * 0.4 / $idv
let latch = sqrt(4 * kt / ($gmv * tint)) / $gainv

echo param noise_gain = $gainv
echo param noise_preamp = $&preamp
echo param noise_latch = $&latch

* simulation time of this run, for the table of bench times
rusage all
.endc
