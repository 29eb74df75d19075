esker-trim sample_delay: SMP falling to the input switches' gate of one DAC side
.csparam dvdd={dvdd} vdd={vdd}
vavdd avdd 0 {vdd}
vvref vref 0 {vref}
vsmp smp_src 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)
rsmp smp_src smp 50
vin ain 0 0.5
vcode code 0 0
xdac ain top code code code code code code code code code code 0 smp vref avdd 0 esker_cdac
xct top 0 cap_cmim w=38.5u l=38.5u

.control
save smp xdac.tg
tran 10p 40n
let half_logic = dvdd / 2
let half_analog = vdd / 2
meas tran smp_fall when v(smp)=$&half_logic fall=1
meas tran gate_fall when v(xdac.tg)=$&half_analog fall=1
let delay_ns = (gate_fall - smp_fall) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
