vdd_dip: supply dip with the regulator enabled, sequencer acting
* ---------------------------------------------------------------------------
* vdd_dip.sp   vdd dip and return while enabled, 1 us edges
* ---------------------------------------------------------------------------

.include ../circuits/ldo_top.sp

.param iload=0.001
.param vlow=0
.param large_cap=0

* ---------------------------------------------------------------------------
* Supplies, reference, control
* ---------------------------------------------------------------------------
* vdd falls to vlow in 1 us once ready is up, and returns in 1 us. dvdd and
* en stay up throughout, so only the vdd-good detector can restart the wake.

vvdd    vdd    0  pwl(0 {vdd} 4u {vdd} 5u {vlow} 6u {vdd})
vdvdd   dvdd   0  {dvdd}
vref    vref0  0  0.6
rref    vref0  vref  1k

vclk    clk0   0  pulse(0 {dvdd} 0 1n 1n 24n 50n)
vrst    rst0   0  pwl(0 {dvdd} 20n {dvdd} 21n 0 80n 0 81n {dvdd})
ven     en0    0  pwl(0 0 202n 0 203n {dvdd})

* host drivers
rclk    clk0   clk    500
rrst    rst0   rst_n  500
ren     en0    en     500
cclk    clk    0  0.5p
crst    rst_n  0  0.5p
cen     en     0  0.5p

xtop    vdd 0 dvdd vref clk rst_n en ready vout  ldo_top

* load, as in the wake bench
bload   vout   0  i = {iload} * min(1, max(v(vout), 0) / 0.1)
cload   vout   0  10p

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

.control
save v(vdd) v(dvdd) v(ready) v(vout) v(xtop.pass_en)
tran 1n 11u 0 1n

let half_dvdd = v(dvdd)[0] / 2
meas tran vout_before  avg v(vout) from=3.5u to=4u
meas tran dip_peak     max v(vout) from=4u to=11u
meas tran ready_dip    min v(ready) from=4u to=7u
meas tran ready_back   when v(ready)=$&half_dvdd rise=2
meas tran vout_back    avg v(vout) from=10.5u to=11u

* ready must fall in the dip and rise again once vdd is back
let vout_peak_v   = dip_peak
let ready_low_v   = ready_dip
let t_rewake_us   = (ready_back - 6u) * 1e6
let vout_return_v = vout_back
let back_error_mv = (vout_back - vout_before) * 1000
print vout_peak_v ready_low_v t_rewake_us vout_return_v back_error_mv
.endc

.end
