* comparator trip point against trim code, inputs at vcm
* Each bank is stepped through its thermometer codes, once on its own and once with the other
* bank's half unit on, as in the search. Every search looks 8 mV either side of the last
* trip point of its series and reports an error if the crossing is not inside. Steps of 1 mV
* give the crossings within 0.4 uV of steps of 0.2 mV, because the transfer is smooth there.

vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vlogic logic 0 {dvdd}
vdiff diff 0 0
einp inps 0 vol='vcm + v(diff)/2'
einn inns 0 vol='vcm - v(diff)/2'
rinp inps inp 1k
rinn inns inn 1k
vclk clk 0 0

* trim inputs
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

.csparam logic_high={dvdd}

.control
save xdut.outp xdut.outn
set highv = $&logic_high

* untrimmed, wide
dc vdiff -0.06 0.06 0.001
let trip = 1
meas dc trip when v(xdut.outp) = v(xdut.outn)
if abs(trip) > 0.059
  echo error: trip_p0 not found within 60 mV
end
echo param trip_p0 = $&trip
echo param trip_n0 = $&trip
set zero = $&trip

* bank p
set last = $zero
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtp$code dc = $highv
  let low = $last - 0.008
  let top = $last + 0.008
  dc vdiff $&low $&top 0.001
  let trip = 1
  meas dc trip when v(xdut.outp) = v(xdut.outn)
  if abs(trip - $last) > 0.0079
    echo error: trip_p$code not found between $&low and $&top
  end
  echo param trip_p$code = $&trip
  set last = $&trip
end
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtp$code dc = 0
end

* bank n
set last = $zero
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtn$code dc = $highv
  let low = $last - 0.008
  let top = $last + 0.008
  dc vdiff $&low $&top 0.001
  let trip = 1
  meas dc trip when v(xdut.outp) = v(xdut.outn)
  if abs(trip - $last) > 0.0079
    echo error: trip_n$code not found between $&low and $&top
  end
  echo param trip_n$code = $&trip
  set last = $&trip
end
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtn$code dc = 0
end

* bank p with the half unit of bank n
alter vtn0 dc = $highv
set last = $zero
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $code > 0
    alter vtp$code dc = $highv
  end
  let low = $last - 0.008
  let top = $last + 0.008
  dc vdiff $&low $&top 0.001
  let trip = 1
  meas dc trip when v(xdut.outp) = v(xdut.outn)
  if abs(trip - $last) > 0.0079
    echo error: trip_ph$code not found between $&low and $&top
  end
  echo param trip_ph$code = $&trip
  set last = $&trip
end
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtp$code dc = 0
end
alter vtn0 dc = 0

* bank n with the half unit of bank p
alter vtp0 dc = $highv
set last = $zero
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $code > 0
    alter vtn$code dc = $highv
  end
  let low = $last - 0.008
  let top = $last + 0.008
  dc vdiff $&low $&top 0.001
  let trip = 1
  meas dc trip when v(xdut.outp) = v(xdut.outn)
  if abs(trip - $last) > 0.0079
    echo error: trip_nh$code not found between $&low and $&top
  end
  echo param trip_nh$code = $&trip
  set last = $&trip
end
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtn$code dc = 0
end
alter vtp0 dc = 0

* simulation time of this run, for the table of bench times
rusage all
.endc
