* operating point of the vcm buffer on its own

vavdd avdd 0 {vdd}
vvref vref 0 {vref}
xvcm vref vcm 0 avdd 0 esker_vcm

.control
op
let out = v(vcm)
echo param vcm = $&out

* simulation time of this run, for the table of bench times
rusage all
.endc
