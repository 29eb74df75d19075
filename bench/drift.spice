esker-trim drift: power-up trim by DC trip sweeps, then the trip point with the code held at 0 and 110 C

vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vlogic logic 0 {dvdd}
vdiff diff 0 0
einp inps 0 vol='0.6 + v(diff)/2'
einn inns 0 vol='0.6 - v(diff)/2'
rinp inps inp 1k
rinn inns inn 1k

* latch clock held low, enable high
vclk clk 0 0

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
set uptemp = $temp
set failed = 0

* trip point before trim
dc vdiff -0.06 0.06 0.0005
let trip = 1
meas dc trip when v(xdut.outp) = v(xdut.outn)
if abs(trip) gt 0.059
  set failed = 1
end
let low = trip - 0.001
let top = trip + 0.001
dc vdiff $&low $&top 0.00001
let trip = 1
meas dc trip when v(xdut.outp) = v(xdut.outn)
if abs(trip) gt 0.059
  set failed = 1
end
set before = $&trip

* sign: a negative trip point reads 1 at zero input, and the n bank moves it up
if $before lt 0
  set sign = 1
  set bank = tn
  set half = tp0
else
  set sign = 0
  set bank = tp
  set half = tn0
end

* magnitude bits 3 down to 0, the other bank's half unit on while they are tried
alter v$half dc = $highv
alter vdiff dc = 0
set mag = 0
foreach bit 8 4 2 1
  let trial = $mag + $bit
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $unit le trial
      alter v$bank$unit dc = $highv
    else
      alter v$bank$unit dc = 0
    end
  end
  op
  let reading = v(xdut.outp) gt v(xdut.outn)
  let trial = $mag + $bit
  if reading eq $sign
    set mag = $&trial
  end
end

* the code as the search left it, half unit off
alter v$half dc = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $unit le $mag
    alter v$bank$unit dc = $highv
  else
    alter v$bank$unit dc = 0
  end
end

* code held: power-up temperature, both ends, and the power-up temperature again
set trips = ( )
foreach heat $uptemp 0 110 $uptemp
  option temp = $heat
  dc vdiff -0.03 0.03 0.0005
  let trip = 1
  meas dc trip when v(xdut.outp) = v(xdut.outn)
  if abs(trip) gt 0.029
    set failed = 1
  end
  let low = trip - 0.001
  let top = trip + 0.001
  dc vdiff $&low $&top 0.00001
  let trip = 1
  meas dc trip when v(xdut.outp) = v(xdut.outn)
  if abs(trip) gt 0.029
    set failed = 1
  end
  set trips = ( $trips $&trip )
end

setplot new
let held = vector(4)
let index = 0
foreach value $trips
  let held[index] = 1000 * $value
  let index = index + 1
end
let cold = abs(held[1] - held[0])
let hot = abs(held[2] - held[0])
let drift = cold
if hot gt cold
  let drift = hot
end

* a sample that loses its mismatch or its temperature between analyses shows here
if abs(held[3] - held[0]) gt 0.001
  set failed = 1
end

let code = 16 * $sign + $mag
let offset_before = 1000 * abs($before)
let offset_after = abs(held[0])
let trip_up = held[0]
let trip_cold = held[1]
let trip_hot = held[2]
if $failed = 0
  echo power_up_temp = $uptemp
  echo trim_code = $&code
  echo offset_before_mv = $&offset_before
  echo offset_after_mv = $&offset_after
  echo trip_up_mv = $&trip_up
  echo trip_cold_mv = $&trip_cold
  echo trip_hot_mv = $&trip_hot
  echo drift_mv = $&drift
else
  echo error: a trip point was not found, or the sample changed between analyses
end
rusage all
.endc
.end
