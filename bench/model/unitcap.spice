* one cap_cmim of the array's unit size, its capacitance from the current at 1 MHz
* the including deck sets unit_w and unit_l

vunit plate 0 dc 0 ac 1
xunit plate 0 cap_cmim w={unit_w} l={unit_l}

.control
ac lin 1 1e6 1e6
let unit = -imag(i(vunit)) / (2 * pi * 1e6)
echo param unit_c = $&unit

* simulation time of this run, for the table of bench times
rusage all
.endc
