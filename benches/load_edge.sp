load_edge: vout across 10 ns edges of 5 mA, iheld held
* ---------------------------------------------------------------------------
* load_edge.sp   10 ns load release and load rise
* ---------------------------------------------------------------------------

.include ../circuits/ldo.sp

.param iheld=0.001
.param large_cap=0
.csparam bank={large_cap}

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
* v(step) is the switched load in mA, so the waveform file carries the edges
* for scripts/edge_settle.py. The run starts at 5 mA and gives the loop 1 us
* before the release. Each edge then gets 3.5 us, because a release from no
* other load can drain the bank through the divider alone for about 2 us.
*
*   edge              start    length
*   release, 10 ns    1 us     10 ns
*   rise, 10 ns       4.5 us   10 ns

vstep  step  0 pwl(0 5  1u 5  1.01u 0  4.5u 0  4.51u 5)
gstep  vout  0 step 0 1m
iheld  vout  0 {iheld}
cload  vout  0 10p

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* The 0.5 ns step limit resolves the 10 ns edges. settle_us is printed by
* scripts/edge_settle.py from load_edge.txt.

.control
echo "large-capacitor variant: $&bank"
save vout step
tran 0.5n 8u 0 0.5n

meas tran release_peak_v max v(vout) from=1u   to=4.5u
meas tran rise_dip_v     min v(vout) from=4.5u to=8u

set wr_singlescale
set wr_vecnames
wrdata load_edge.txt v(vout) v(step)
.endc

.end
