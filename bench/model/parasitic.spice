* top-plate load of both sides besides their arrays
* Both arrays hold their code (SMP low) with bit 9 on, and both top switches are off. The two
* VREF pins move in antiphase, so the comparator loads each top as it does in conversion, and
* each top moves by cp9 / (array + parasitic). The 1 Mohm resistors give the floating tops their
* operating point at vcm. The step is read as the reciprocal of the real part of 1 / v(top), in
* which the resistor and the drivers' resistance leave no trace.

vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vhigh high 0 {dvdd}
vvcm vcm 0 {vcm}
vrefp refp 0 dc {vref} ac 1
vrefn refn 0 dc {vref} ac 1 180
vain ain 0 {vref/2}

* sides
xdacp ain topp high 0 0 0 0 0 0 0 0 0 0 0 refp avdd 0 esker_cdac
xdacn ain topn high 0 0 0 0 0 0 0 0 0 0 0 refn avdd 0 esker_cdac
xswp vcm topp 0 avdd 0 esker_tgsw
xswn vcm topn 0 avdd 0 esker_tgsw
rbiasp topp vcm 1meg
rbiasn topn vcm 1meg

* comparator, latch in reset
xcomp topp topn 0 high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp vref avdd 0 esker_comp
ccmp cmp 0 20f

.control
op
let biasp = v(topp)
let biasn = v(topn)
echo param top_dc_p = $&biasp
echo param top_dc_n = $&biasn

ac lin 1 1e6 1e6
let stepp = 1 / real(1 / v(topp))
let stepn = 1 / real(1 / v(topn))
echo param top_step_p = $&stepp
echo param top_step_n = $&stepn

* simulation time of this run, for the table of bench times
rusage all
.endc
