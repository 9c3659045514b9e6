load_step: vout across 5 mA load edges of 100 ns and 10 ns, 1 mA held
* ---------------------------------------------------------------------------
* load_step.sp   load release and load rise at two edge rates
* ---------------------------------------------------------------------------

.include ../circuits/ldo.sp

.param iheld=0.001
.param large_cap=0

* ---------------------------------------------------------------------------
* Supplies, reference, enables
* ---------------------------------------------------------------------------

vvdd   vdd   0 {vdd}
vdvdd  dvdd  0 {dvdd}
vref   vref0 0 0.6
rref   vref0 vref 1k
xldo   vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb fb vout vdd_ok ldo

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
* The switched 5 mA runs from 0 to 3 us so that the loop settles at 6 mA
* first. Each edge then gets 4 us (release) or 3 us (rise) to settle before
* the next one.
*
*   edge              start    length
*   release, 100 ns   3 us     100 ns
*   rise, 100 ns      7 us     100 ns
*   release, 10 ns    10 us    10 ns
*   rise, 10 ns       14 us    10 ns

iheld  vout 0 {iheld}
cload  vout 0 10p
istep  vout 0 pwl(0 5m  3u 5m  3.1u 0  7u 0  7.1u 5m
+                 10u 5m  10.01u 0  14u 0  14.01u 5m)

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* release_low_v and rise_high_v look for ringing: the lowest vout in the
* 300 ns after the release starts and the highest after the rise starts.
* The 1 ns step limit resolves the 10 ns edges. The recovery time runs from
* the start of the 100 ns release to the last crossing of the 1% band around
* the output reached 3.5 to 4 us later.

.control
save vout
tran 0.5n 17u 0 1n

meas tran release_peak_v      max v(vout) from=3u  to=7u
meas tran rise_dip_v          min v(vout) from=7u  to=10u
meas tran release_low_v       min v(vout) from=3u  to=3.3u
meas tran rise_high_v         max v(vout) from=7u  to=7.3u
meas tran release_peak_10ns_v max v(vout) from=10u to=14u
meas tran rise_dip_10ns_v     min v(vout) from=14u to=17u

meas tran release_final avg v(vout) from=6.5u to=7u
let release_band = abs(v(vout) - release_final) - 0.01 * release_final
meas tran release_settle when release_band=0 cross=last from=3u to=7u
let release_settle_us = (release_settle - 3u) * 1e6
print release_settle_us

set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout)
.endc

.end
