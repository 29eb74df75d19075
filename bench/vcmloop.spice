vcmloop: loop gain of the common-mode follower, unloaded and with both top plates on

vdd avdd 0 {vdd}
ven en 0 {dvdd}

* reference through its source impedance, carrying the stimulus
vref refsrc 0 dc {vref} ac 1
rref refsrc vref 50

* no load
xbare vref vbare 0 avdd 0 esker_vcm

* both top plates on, each a closed switch into its full array
xload vref vload 0 avdd 0 esker_vcm
xswp vload topp en avdd 0 esker_tgsw
xswn vload topn en avdd 0 esker_tgsw
xctp topp 0 cap_cmim w=38.7u l=38.7u
xctn topn 0 cap_cmim w=38.7u l=38.7u

.control
ac dec 50 1k 1g

* unity feedback, so the loop gain is the output over the error at the pair
let tbare = v(vbare) / (v(xbare.inp) - v(vbare))
let tload = v(vload) / (v(xload.inp) - v(vload))
let mbare = mag(tbare)
let mload = mag(tload)
let pbare = 180 / pi * cph(tbare)
let pload = 180 / pi * cph(tload)

* a missing crossing leaves the sentinel, which stops the run
let fbare = -1
let fload = -1
meas ac fbare when mbare=1 fall=1
meas ac fload when mload=1 fall=1
if fbare < 0
  echo "Error: no unity crossing of the unloaded loop gain"
  quit 1
end
if fload < 0
  echo "Error: no unity crossing of the loaded loop gain"
  quit 1
end
meas ac phbare find pbare at=fbare
meas ac phload find pload at=fload
let pmbare = 180 + phbare
let pmload = 180 + phload
let ubare = fbare / 1e6
let uload = fload / 1e6
echo "unity_mhz_bare = $&ubare"
echo "unity_mhz_load = $&uload"
echo "pm_deg = $&pmbare"
echo "pm_deg = $&pmload"

* one buffer's supply and reference currents, for the table of power by block
op
let vcm_iavdd_ua = -1e6 * i(vdd) / 2
let vcm_ivref_ua = -1e6 * i(vref) / 2
echo "vcm_iavdd_ua = $&vcm_iavdd_ua"
echo "vcm_ivref_ua = $&vcm_ivref_ua"

* simulation time of this run, for the table of bench times
rusage all
.endc
.end
