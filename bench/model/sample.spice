* effective sampling instant of one top switch
* The array is one capacitor from the top to a bottom node that ramps at sample_slope, and the
* rest of the top's load goes to ground. SMPT falls with its 50 % point at sample_edge. The top
* is read sample_pre before that point, while it tracks, and sample_post after it, once the
* switch is open. The run is made once for each sign of the ramp. The tracking lag cancels in
* the drops, so the instant is the freeze alone, and tau_track carries the lag.

.option reltol=1e-5
.param slope={sample_slope}

vavdd avdd 0 {vdd}
vvcm vcm 0 {vcm}
vsmpt smpt 0 pwl(0 {dvdd} {sample_edge-50p} {dvdd} {sample_edge+50p} 0)
vbot bot 0 pwl(0 {vref/2-slope*sample_edge} {sample_edge+2*sample_post} {vref/2+2*slope*sample_post})

xsw vcm top smpt avdd 0 esker_tgsw
carray top bot {sample_array}
cload top 0 {sample_load}

.csparam sample_read_pre={sample_edge-sample_pre} sample_read_post={sample_edge+sample_post}
.csparam sample_stop={sample_edge+2*sample_post}

.control
save top
tran 1p $&sample_stop 0 20p
meas tran tracked find v(top) at=$&sample_read_pre
meas tran held find v(top) at=$&sample_read_post
let drop = tracked - held
echo param sample_drop_rise = $&drop

alterparam slope = {-sample_slope}
reset
tran 1p $&sample_stop 0 20p
meas tran tracked find v(top) at=$&sample_read_pre
meas tran held find v(top) at=$&sample_read_post
let drop = tracked - held
echo param sample_drop_fall = $&drop

* simulation time of this run, for the table of bench times
rusage all
.endc
