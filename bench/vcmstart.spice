vcmstart: common-mode buffer from power-up with both top plates on, then the start-up leg off

.param tend=6u tcal=3u
.csparam tend={tend} tcal={tcal}

* supplies up in 100 ns, reference through its source impedance
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})
vvref vref_src 0 pwl(0 0 100n {vref})
rvref vref_src vref 2

* calibration done at tcal, inverted as in the analog top
vcal cal_src 0 pwl(0 0 {tcal} 0 {tcal+100p} {dvdd})
rcal cal_src cal_done 50
xfastn fast cal_done 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfastp fast cal_done avdd avdd sg13_lv_pmos w=1u l=0.13u

xvcm vref vcm fast avdd 0 esker_vcm

* both top plates on, each a closed switch into its full array
xswp vcm topp dvdd avdd 0 esker_tgsw
xswn vcm topn dvdd avdd 0 esker_tgsw
xctp topp 0 cap_cmim w=38.7u l=38.7u
xctn topn 0 cap_cmim w=38.7u l=38.7u

.save v(vcm) v(vref) v(fast)

.control
tran 1n $&tend 0 2n

* settled values just before the leg turns off and at the end
let vhigh = -1
let vlow = -1
let before = tcal - 200n
let last = tend - 200n
meas tran vhigh avg v(vcm) from=$&before to=$&tcal
meas tran vlow avg v(vcm) from=$&last to=$&tend
if vhigh < 0
  echo "Error: no settled vcm with the start-up leg on"
  quit 1
end
if vlow < 0
  echo "Error: no settled vcm with the start-up leg off"
  quit 1
end

* last time the output is 10 mV or more from its settled value, from the start of the ramps
let distance = abs(v(vcm) - vhigh)
let tsettle = -1
meas tran tsettle when distance=0.01 fall=last from=0 to=$&tcal
if tsettle < 0
  echo "Error: vcm never came within 10 mV of its settled value"
  quit 1
end
let settle_ns = 1e9 * tsettle
let fast_shift_mv = 1e3 * abs(vhigh - vlow)
meas tran vrefend avg v(vref) from=$&last to=$&tend
let vcm_error_fast_mv = 1e3 * (vhigh - 0.6 * vrefend)
let vcm_error_mv = 1e3 * (vlow - 0.6 * vrefend)
echo "settle_ns = $&settle_ns"
echo "fast_shift_mv = $&fast_shift_mv"
echo "vcm_error_fast_mv = $&vcm_error_fast_mv"
echo "vcm_error_mv = $&vcm_error_mv"

* simulation time of this run, for the table of bench times
rusage all
.endc
.end
