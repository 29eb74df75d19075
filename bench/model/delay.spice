* decision delay of the comparator against its input beyond the clocked trip point
* The latch adds its own offset to the preamp's trip point trip0, and the first decision after
* the operating point is not a guide to it. Ten decisions of a binary search, steps of 2 mV down
* to 4 uV, find the trip point within a sequence of decisions, as in conversion: a charge pump
* moves the estimate at each falling clock edge, down after a high decision and up after a low
* one. The input then goes 10 mV, 1 mV and 0.3 mV from the estimate, each level once of each
* sign, the signs alternating so that CMP moves at every decision. 0.3 mV is the smallest level,
* because the trip point moves by some tens of uV with the previous decisions. Every input
* changes at the falling edge before its decision, as the DAC does. At reltol 1e-5 the delays
* lie within 9 ps and the trip point within 7 uV of a run at reltol 1e-6, which held them within
* 4 ps of one at 5 ps steps.

.option reltol=1e-5
.param tclk=62.5n search=10 step0=2m

vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vhigh high 0 {dvdd}
vclk clk_src 0 pulse(0 {dvdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50

* search
vtrip0 start 0 {trip0}
rhold estimate start 1e15
chold estimate 0 1p
vwindow window 0 pulse(0 1 {tclk} 100p 100p 1n {tclk})
bpump 0 estimate i = {1p / 1.1n} * v(window) * (time < (search + 0.5) * tclk)
+ * step0 * pow(2, 1 - floor(time / tclk)) * (v(cmp) > vdd / 2 ? -1 : 1)

* levels after the search, from the falling edge before each decision
vlevel level 0 pwl(0 0
+ {search*tclk} 0 {search*tclk+100p} -10m
+ {(search+1)*tclk} -10m {(search+1)*tclk+100p} 10m
+ {(search+2)*tclk} 10m {(search+2)*tclk+100p} -10m
+ {(search+3)*tclk} -10m {(search+3)*tclk+100p} 1m
+ {(search+4)*tclk} 1m {(search+4)*tclk+100p} -1m
+ {(search+5)*tclk} -1m {(search+5)*tclk+100p} 0.3m
+ {(search+6)*tclk} 0.3m {(search+6)*tclk+100p} -0.3m)
einp inp 0 vol='vcm + (v(estimate) + v(level)) / 2'
einn inn 0 vol='vcm - (v(estimate) + v(level)) / 2'

xdut inp inn clk high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp vref avdd 0 esker_comp
ccmp cmp 0 20f

.csparam clk_half={dvdd/2} cmp_half={vdd/2} clk_period={tclk} searched={search}
.csparam delay_trip0={trip0} delay_reach={2*step0}

.control
save clk cmp estimate
let stop = (searched + 7) * clk_period
tran 1n $&stop

let held = (searched + 0.25) * clk_period
meas tran trip find v(estimate) at=$&held
if abs(trip - delay_trip0) > 0.99 * delay_reach
  echo error: the search ran to the end of its reach at $&trip
end
echo param decision_trip = $&trip

foreach decision 1 2 3 4 5 6
  let from = (searched + $decision + 0.5) * clk_period - 1n
  let delay = 1
  meas tran delay trig v(clk) val=$&clk_half rise=1 td=$&from targ v(cmp) val=$&cmp_half cross=1 td=$&from
  echo param delay_$decision = $&delay
end

* simulation time of this run, for the table of bench times
rusage all
.endc
