esker-trim hold: held sample against a full-scale input step right after the hold time
* SMPT and SMP fall together at the sampling edge, as the controller drives them, and the input
* jumps to the opposite full scale 5 ns later. The top plate at the next decision edge is
* compared with a run in which the input does not move.

.param tedge=300n thold=5n smpdelay=0 start=0 finish=0
.csparam tedge={tedge}

vavdd avdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 2
vhigh high 0 {dvdd}

vsmpt smpt 0 pwl(0 {dvdd} {tedge} {dvdd} {tedge+100p} 0)
vsmp smp 0 pwl(0 {dvdd} {tedge+smpdelay} {dvdd} {tedge+smpdelay+100p} 0)
vain ain_src 0 pwl(0 {start} {tedge+thold} {start} {tedge+thold+100p} {finish})
rain ain_src ain 25

xvcm vref vcm 0 avdd 0 esker_vcm
xsw vcm top smpt avdd 0 esker_tgsw
xdac ain top high 0 0 0 0 0 0 0 0 0 0 smp vref avdd 0 esker_cdac

* the comparator loads the top plate; its other input rests on vcm
xcomp top vcm 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp vref avdd 0 esker_comp

.control
save top
foreach level 0 1
  alterparam start = $level
  alterparam finish = $level
  reset
  tran 0.5n 380n
  meas tran still find v(top) at=362.5n
  set reference = "$&still"
  alterparam finish = {1 - $level}
  reset
  tran 0.5n 380n
  meas tran moved find v(top) at=362.5n
  let hold_error_lsb = abs(moved - $reference) * 512
  echo "hold_error_lsb = $&hold_error_lsb"
end

* simulation time of this run, for the table of bench times
rusage all
.endc
.end
