load_sweep: output against load, 0 to 5 mA, enables held high
* ---------------------------------------------------------------------------
* load_sweep.sp   output against load at the corner's supply
* ---------------------------------------------------------------------------

.include ../../circuits/ldo.sp

.param large_cap=0

* supplies, reference, enables
vvdd   vdd   0 {vdd}
vdvdd  dvdd  0 {dvdd}
vref   vref0 0 0.6
rref   vref0 vref 1k
xldo   vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb fb vout vdd_ok ldo

* load
iload  vout 0 0
cload  vout 0 10p

.control
set wr_singlescale
set wr_vecnames
save vout
dc iload 0 5m 0.05m
wrdata load.txt v(vout)
meas dc vout_min_v min v(vout)
meas dc vout_max_v max v(vout)
let span_mv = (vout_max_v - vout_min_v) * 1000
print span_mv
.endc

.end
