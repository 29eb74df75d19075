esker-trim pedestal: differential top-plate step from opening the top switches, inputs still

* both sides as in the analog top, with vcm from a bench source. each input sits exactly on
* a code level and the drivers take that code (complementary on n, whose dummy rests on
* vref), so the bottom plates end where they sampled and the top plates would return to vcm
* with ideal switches. what is left at the f5 decision is the pedestal.

.param tedge=300n code=512
.param vinp={code/1024} vinn={1-code/1024}
.param d9={floor(code/512)-2*floor(code/1024)} d8={floor(code/256)-2*floor(code/512)}
.param d7={floor(code/128)-2*floor(code/256)} d6={floor(code/64)-2*floor(code/128)}
.param d5={floor(code/32)-2*floor(code/64)} d4={floor(code/16)-2*floor(code/32)}
.param d3={floor(code/8)-2*floor(code/16)} d2={floor(code/4)-2*floor(code/8)}
.param d1={floor(code/2)-2*floor(code/4)} d0={code-2*floor(code/2)}
.csparam tedge={tedge}

vavdd avdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 2
vvcm vcm_src 0 {0.6*vref}
rvcm vcm_src vcm 25

vsmpt smpt 0 pwl(0 {dvdd} {tedge} {dvdd} {tedge+100p} 0)
vsmp smp 0 pwl(0 {dvdd} {tedge} {dvdd} {tedge+100p} 0)
vainp ainp_src 0 {vinp}
rainp ainp_src ainp 25
vainn ainn_src 0 {vinn}
rainn ainn_src ainn 25

* code bits at logic level, n the complement of p
vdp9 dp9 0 {d9*dvdd}
vdp8 dp8 0 {d8*dvdd}
vdp7 dp7 0 {d7*dvdd}
vdp6 dp6 0 {d6*dvdd}
vdp5 dp5 0 {d5*dvdd}
vdp4 dp4 0 {d4*dvdd}
vdp3 dp3 0 {d3*dvdd}
vdp2 dp2 0 {d2*dvdd}
vdp1 dp1 0 {d1*dvdd}
vdp0 dp0 0 {d0*dvdd}
vdn9 dn9 0 {(1-d9)*dvdd}
vdn8 dn8 0 {(1-d8)*dvdd}
vdn7 dn7 0 {(1-d7)*dvdd}
vdn6 dn6 0 {(1-d6)*dvdd}
vdn5 dn5 0 {(1-d5)*dvdd}
vdn4 dn4 0 {(1-d4)*dvdd}
vdn3 dn3 0 {(1-d3)*dvdd}
vdn2 dn2 0 {(1-d2)*dvdd}
vdn1 dn1 0 {(1-d1)*dvdd}
vdn0 dn0 0 {(1-d0)*dvdd}

xdacp ainp topp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 0 smp vref avdd 0 esker_cdac
xdacn ainn topn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 avdd smp vref avdd 0 esker_cdac
xswp vcm topp smpt avdd 0 esker_tgsw
xswn vcm topn smpt avdd 0 esker_tgsw

.control
save topp topn

* positive full scale, zero, half scale and negative full scale, in code levels of 1/1024
foreach level 1023 512 768 1
  alterparam code = $level
  reset
  tran 0.5n 370n
  let difference = v(topp) - v(topn)
  let common = (v(topp) + v(topn)) / 2
  let before = 100
  let after = 100
  let common_before = 100
  let common_after = 100
  meas tran before find difference at=299n
  meas tran after find difference at=362.5n
  meas tran common_before find common at=299n
  meas tran common_after find common at=362.5n
  if abs(before) > 10 | abs(after) > 10 | abs(common_before) > 10 | abs(common_after) > 10
    echo "Error: pedestal not measured at code $level"
    quit 1
  end
  let pedestal_mv = 1000 * abs(after - before)
  let common_mv = 1000 * (common_after - common_before)
  echo "pedestal_mv = $&pedestal_mv"
  echo "common_step_mv = $&common_mv"
end
rusage all
.endc
.end
