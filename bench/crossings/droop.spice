esker-trim droop: held top plate over one conversion, input still

.param tedge=300n start=0
.csparam tedge={tedge}

vavdd avdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 2
vhigh high 0 {dvdd}

vsmpt smpt 0 pwl(0 {dvdd} {tedge} {dvdd} {tedge+100p} 0)
vsmp smp 0 pwl(0 {dvdd} {tedge} {dvdd} {tedge+100p} 0)
vain ain_src 0 {start}
rain ain_src ain 25

* zero-volt sources split the top plate, so the current from the switch and into the
* comparator can be told apart from the array's own
xvcm vref vcm 0 avdd 0 esker_vcm
xsw vcm switch_side smpt avdd 0 esker_tgsw
vswitch switch_side top 0
xdac ain top high 0 0 0 0 0 0 0 0 0 0 smp vref avdd 0 esker_cdac
vcomparator top comparator_side 0

xcomp comparator_side vcm 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp vref avdd 0 esker_comp

.control
save top vcm vswitch#branch vcomparator#branch

* the first decision comes at f5, the last at f14, ten cycles later
foreach level 0 1
  alterparam start = $level
  reset
  tran 0.5n 990n
  let held = v(top) - v(vcm)
  meas tran first find held at=362.5n
  meas tran last find held at=925n
  let droop = 512 * (last - first)
  meas tran switch find vswitch#branch at=925n
  meas tran comparator find vcomparator#branch at=925n
  let switch_na = 1e9 * switch
  let comparator_na = -1e9 * comparator
  echo "top_v = $&first"
  echo "droop_lsb = $&droop"
  echo "switch_na = $&switch_na"
  echo "comparator_na = $&comparator_na"
end
rusage all
.endc
.end
