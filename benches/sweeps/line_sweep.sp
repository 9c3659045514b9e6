line_sweep: output against supply, 3.0 to 3.6 V, enables held high
* ---------------------------------------------------------------------------
* line_sweep.sp   output against supply at one load
* ---------------------------------------------------------------------------

.include ../../circuits/ldo.sp

.param iload=0
.param large_cap=0

* supplies, reference, enables
vvdd   vdd   0 {vdd}
vdvdd  dvdd  0 {dvdd}
vref   vref0 0 0.6
rref   vref0 vref 1k
xldo   vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb fb vout vdd_ok ldo

* load
iload  vout 0 {iload}
cload  vout 0 10p

* The sweep starts from the operating point at the corner's supply, so it
* runs down to 3.0 V and then up from 3.0 V to 3.6 V.
.control
set wr_singlescale
set wr_vecnames
save vdd vout
dc vvdd 3.0 3.6 0.01
wrdata line.txt v(vdd) v(vout)
meas dc vout_min_v min v(vout)
meas dc vout_max_v max v(vout)
let span_mv = (vout_max_v - vout_min_v) * 1000
print span_mv
.endc

.end
