esker-trim droop: one top plate held at its first-trial level by the open top switch

* the switch opens at the f4 edge, then the bottom plate steps so that the top plate lands on
* its first-trial level, above vcm (1.07 V) and below it (0.13 V), and again at the ends of
* its range (1.12 V and 0.08 V). the droop is the change from the f5 decision to the f14
* decision, 562.5 ns later, in LSB of 1.953 mV.

.param tedge=300n tstep=310n step=0
.csparam tedge={tedge}

vavdd avdd 0 {vdd}
vsmpt smpt 0 pwl(0 {dvdd} {tedge} {dvdd} {tedge+100p} 0)
vvcm vcm_src 0 {0.6*vref}
rvcm vcm_src vcm 25
vbottom bottom_src 0 pwl(0 0.5 {tstep} 0.5 {tstep+1n} {0.5+step})
rbottom bottom_src bottom 25

* a zero-volt source between the switch and the top plate reads the switch's current
xsw vcm switch_side smpt avdd 0 esker_tgsw
vswitch switch_side top 0
xct top bottom cap_cmim w=38.7u l=38.7u

.control
save top vcm vswitch#branch

* bottom-plate steps for 1.07, 0.13, 1.12 and 0.08 V on the top plate
foreach level 0.487 -0.487 0.538 -0.538
  alterparam step = $level
  reset
  tran 0.5n 930n
  let first = 100
  let last = 100
  let switch = 1
  meas tran first find v(top) at=362.5n
  meas tran last find v(top) at=925n
  meas tran switch find vswitch#branch at=925n
  if abs(first) > 10 | abs(last) > 10 | abs(switch) > 0.1
    echo "Error: droop not measured for the step of $level V"
    quit 1
  end
  let droop = 512 * abs(last - first)
  let switch_na = 1e9 * switch
  echo "top_v = $&first"
  if abs($level) < 0.5
    echo "droop_lsb = $&droop"
  else
    echo "edge_droop_lsb = $&droop"
  end
  echo "switch_na = $&switch_na"
end
rusage all
.endc
.end
