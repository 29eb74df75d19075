esker-trim ramp: power-up, trim, eight conversions of a full-scale ramp
.include bench/esker_ctrl.spice
.include bench/converter.spice

* background loop off
vbg bg_en 0 0

.include bench/ramp_common.spice
.end
