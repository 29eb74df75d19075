* tracking path of one side: 25 ohm source, the input switches at mid-rail, the array, and the
* top switch to vcm, with the comparator on the top
* The input steps by track_step at track_start. The time constant is the first moment of the
* charge through the top switch, so the fast poles of the bottom plates add to it as they add
* to the lag of a slow input. The switch's leakage before the step is taken off, because at
* hot its share of the moment would not be small.

vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vhigh high 0 {dvdd}
vvcm vcm 0 {vcm}
vvcmin vcmin 0 {vcm}
vain ain_src 0 pwl(0 {vdd/2} {track_start} {vdd/2} {track_start+100p} {vdd/2+track_step})
rain ain_src ain 25

xdac ain top 0 0 0 0 0 0 0 0 0 0 0 high vref avdd 0 esker_cdac
xsw vcm top high avdd 0 esker_tgsw
xcomp top vcmin 0 high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp vref avdd 0 esker_comp
ccmp cmp 0 20f

.csparam track_begin={track_start} track_end={track_start+track_span}

.control
save i(vvcm)
tran 10p $&track_end 0 50p
meas tran leakage find i(vvcm) at=$&track_begin
let flow = i(vvcm) - leakage
let weighted = (time - track_begin - 50p) * flow
meas tran charge integ flow from=$&track_begin to=$&track_end
meas tran moment integ weighted from=$&track_begin to=$&track_end
echo param track_charge = $&charge
echo param track_moment = $&moment

* simulation time of this run, for the table of bench times
rusage all
.endc
