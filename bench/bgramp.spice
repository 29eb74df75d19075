esker-trim bgramp: power-up, trim, eight conversions of a full-scale ramp with the background loop on
.include bench/esker_ctrl.spice
.include bench/converter.spice

* background loop on after CAL_DONE (2.84 us), before it is sampled in the first f14 (3.81 us)
vbg bg_src 0 pwl(0 0 3u 0 {3u+100p} {dvdd})
rbg bg_src bg_en 50

* trim outputs, saved ahead of the ramp's transient
.control
save trim4 trim3 trim2 trim1 trim0
.endc

.include bench/ramp_common.spice

* live trim code from CAL_DONE on
.control
let done = cal_done gt level
let trimcode = 16*(trim4 gt level) + 8*(trim3 gt level) + 4*(trim2 gt level) + 2*(trim1 gt level) + (trim0 gt level)
set wr_singlescale
set wr_vecnames
wrdata trim_codes.txt done trimcode
.endc
.end
