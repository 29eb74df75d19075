vcmloop: loop gain of the common-mode follower, unloaded and with both top plates on

vdd avdd 0 {vdd}
ven en 0 {dvdd}

* reference through its source impedance, carrying the stimulus
vref refsrc 0 dc {vref} ac 1
rref refsrc vref 50

* converting: start-up leg off
* no load
xbare vref vbare 0 avdd 0 esker_vcm

* both top plates on, each a closed switch into its full array
xload vref vload 0 avdd 0 esker_vcm
xswp vload topp en avdd 0 esker_tgsw
xswn vload topn en avdd 0 esker_tgsw
xctp topp 0 cap_cmim w=38.7u l=38.7u
xctn topn 0 cap_cmim w=38.7u l=38.7u

* calibrating: start-up leg on, from supplies of its own so that the currents above stay apart
vddf avddf 0 {vdd}
vreff refsrcf 0 dc {vref} ac 1
rreff refsrcf vreff 50
xbaref vreff vbaref avddf avddf 0 esker_vcm
xloadf vreff vloadf avddf avddf 0 esker_vcm
xswpf vloadf toppf en avddf 0 esker_tgsw
xswnf vloadf topnf en avddf 0 esker_tgsw
xctpf toppf 0 cap_cmim w=38.7u l=38.7u
xctnf topnf 0 cap_cmim w=38.7u l=38.7u

.control
ac dec 50 1k 1g

* unity feedback, so the loop gain is the output over the error at the pair
* a missing crossing leaves the sentinel, which stops the run
foreach case bare load baref loadf
  let gain = v(v$case) / (v(x{$case}.inp) - v(v$case))
  let magnitude = mag(gain)
  let phase = 180 / pi * cph(gain)
  let unity = -1
  meas ac unity when magnitude=1 fall=1
  if unity < 0
    echo "Error: no unity crossing of the loop gain of x$case"
    quit 1
  end
  meas ac crossing find phase at=$&unity
  let margin = 180 + crossing
  let megahertz = unity / 1e6
  echo "unity_mhz_$case = $&megahertz"
  echo "pm_deg = $&margin"
end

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
