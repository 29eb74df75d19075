esker_comp trip point against trim code

* supplies and inputs
vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vlogic logic 0 {dvdd}
vdiff diff 0 0
einp inps 0 vol='0.6 + v(diff)/2'
einn inns 0 vol='0.6 - v(diff)/2'
rinp inps inp 1k
rinn inns inn 1k
* the DAC top plates that the comparator sees in the converter: 512 units of 2.17 fF and
* about 0.2 pF of wiring; they take the latch's kickback in the clocked transient
cinp inp 0 1.3p
cinn inn 0 1.3p
* clock low for the dc sweeps; it runs only in the transient for the supply current
vclk clk 0 pulse(0 {dvdd} 62.5n 100p 100p {31.25n - 100p} 62.5n)

* trim inputs, all off
vtp15 tp15 0 0
vtp14 tp14 0 0
vtp13 tp13 0 0
vtp12 tp12 0 0
vtp11 tp11 0 0
vtp10 tp10 0 0
vtp9 tp9 0 0
vtp8 tp8 0 0
vtp7 tp7 0 0
vtp6 tp6 0 0
vtp5 tp5 0 0
vtp4 tp4 0 0
vtp3 tp3 0 0
vtp2 tp2 0 0
vtp1 tp1 0 0
vtp0 tp0 0 0
vtn15 tn15 0 0
vtn14 tn14 0 0
vtn13 tn13 0 0
vtn12 tn12 0 0
vtn11 tn11 0 0
vtn10 tn10 0 0
vtn9 tn9 0 0
vtn8 tn8 0 0
vtn7 tn7 0 0
vtn6 tn6 0 0
vtn5 tn5 0 0
vtn4 tn4 0 0
vtn3 tn3 0 0
vtn2 tn2 0 0
vtn1 tn1 0 0
vtn0 tn0 0 0

xdut inp inn clk logic tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0 tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0 cmp vref avdd 0 esker_comp
ccmp cmp 0 20f

.control
op
let high = v(logic)

set highv = $&high
set failed = 0

* code 0, wide sweep
dc vdiff -0.06 0.06 0.001
let trip = 1
meas dc trip when v(xdut.outp) = v(xdut.outn)
if abs(trip) > 0.059
  set failed = 1
end
set zero = $&trip
set tplist = ( $&trip )
set tnlist = ( $&trip )

* each search looks 8 mV either side of the last trip point and fails if the crossing is not there
set last = $zero
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtp$code dc = $highv
  let low = $last - 0.008
  let top = $last + 0.008
  dc vdiff $&low $&top 0.0002
  let trip = 1
  meas dc trip when v(xdut.outp) = v(xdut.outn)
  if abs(trip - $last) > 0.0079
    set failed = 1
  end
  set last = $&trip
  set tplist = ( $tplist $&trip )
end
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtp$code dc = 0
end

set last = $zero
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtn$code dc = $highv
  let low = $last - 0.008
  let top = $last + 0.008
  dc vdiff $&low $&top 0.0002
  let trip = 1
  meas dc trip when v(xdut.outp) = v(xdut.outn)
  if abs(trip - $last) > 0.0079
    set failed = 1
  end
  set last = $&trip
  set tnlist = ( $tnlist $&trip )
end
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtn$code dc = 0
end

* half unit of each bank alone
alter vtp0 dc = $highv
let low = $zero - 0.004
let top = $zero + 0.004
dc vdiff $&low $&top 0.0001
let trip = 1
meas dc trip when v(xdut.outp) = v(xdut.outn)
if abs(trip - $zero) > 0.0039
  set failed = 1
end
set halfp = $&trip
alter vtp0 dc = 0
alter vtn0 dc = $highv
let low = $zero - 0.004
let top = $zero + 0.004
dc vdiff $&low $&top 0.0001
let trip = 1
meas dc trip when v(xdut.outp) = v(xdut.outn)
if abs(trip - $zero) > 0.0039
  set failed = 1
end
set halfn = $&trip
alter vtn0 dc = 0

* steps, tp moves the trip point negative and tn positive
setplot new
let tp = vector(16)
let tn = vector(16)
let index = 0
foreach value $tplist
  let tp[index] = $value
  let index = index + 1
end
let index = 0
foreach value $tnlist
  let tn[index] = $value
  let index = index + 1
end
let steps = vector(30)
let index = 0
while index < 15
  let steps[index] = 1000 * (tp[index] - tp[index + 1])
  let steps[index + 15] = 1000 * (tn[index + 1] - tn[index])
  let index = index + 1
end
let rangep = 1000 * (tp[0] - tp[15])
let rangen = 1000 * (tn[15] - tn[0])
let range = rangep
if rangen < rangep
  let range = rangen
end
let stepmean = mean(steps)
let stepmax = vecmax(steps)
print steps

* trip points of both banks for the plots, one line per code: code, bank p and bank n in mV
shell rm -f trips.txt
if $failed = 0
  let index = 0
  while index < 16
    let tripp = 1000 * tp[index]
    let tripn = 1000 * tn[index]
    echo "$&index $&tripp $&tripn" >> trips.txt
    let index = index + 1
  end
  echo range_mv = $&range
  echo step_mv = $&stepmean
  echo step_max_mv = $&stepmax
  let halfpmv = 1000 * ($zero - $halfp)
  let halfnmv = 1000 * ($halfn - $zero)
  echo half_p_mv = $&halfpmv
  echo half_n_mv = $&halfnmv
else
  echo error: a trip point was not found where it was expected
end

* supply and reference currents deciding at every clock edge, 2 mV input, trim off, averaged
* over three cycles after the first edge: a dc operating point would leave the output latch
* balanced and drawing current
alter vdiff dc = 0.002
tran 0.1n 260n
let qavdd = integ(-i(vavdd))
let qvref = integ(-i(vvref))
meas tran qavdd_start find qavdd at=62.5n
meas tran qavdd_end find qavdd at=250n
meas tran qvref_start find qvref at=62.5n
meas tran qvref_end find qvref at=250n
let core_iavdd_ua = (qavdd_end - qavdd_start) / 187.5n * 1e6
let core_ivref_ua = (qvref_end - qvref_start) / 187.5n * 1e6
echo core_iavdd_ua = $&core_iavdd_ua
echo core_ivref_ua = $&core_ivref_ua

* simulation time of this run, for the table of bench times
rusage all
.endc
.end
