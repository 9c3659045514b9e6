ipd: power-down supply current after a sequenced wake, clock stopped
* ---------------------------------------------------------------------------
* ipd.sp   power-down current after wake, en low without clock
* ---------------------------------------------------------------------------

.include ../circuits/ldo_top.sp

.param iload=0.001
.param large_cap=0
.csparam bank={large_cap}

* ---------------------------------------------------------------------------
* Supplies, reference, control
* ---------------------------------------------------------------------------
* rst_n pulses low at the start because a reset held low from time 0 has no
* edge. The clock stops low at 4 us and en falls at 4.3 us, so the power-down
* runs on the asynchronous clear alone.

vvdd    vdd    0  {vdd}
vdvdd   dvdd   0  {dvdd}
vref    vref0  0  0.6
rref    vref0  vref  1k

vclk    clk0   0  pulse(0 {dvdd} 0 1n 1n 24n 50n 80)
vrst    rst0   0  pwl(0 {dvdd} 20n {dvdd} 21n 0 80n 0 81n {dvdd})
ven     en0    0  pwl(0 0 202n 0 203n {dvdd} 4.3u {dvdd} 4.301u 0)

* host drivers
rclk    clk0   clk    500
rrst    rst0   rst_n  500
ren     en0    en     500
cclk    clk    0  0.5p
crst    rst_n  0  0.5p
cen     en     0  0.5p

xtop    vdd 0 dvdd vref clk rst_n en ready vout  ldo_top

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
* The sink is on from 1.5 us, after the release, to en's fall. In power-down
* an ideal sink would pull vout below ground through the discharge switch's
* junction, and that current would come from the grounded side, not from
* vdd. Held from time 0 it also made the operating point of the
* large-capacitor variant fail at tt_3v3_27 in one run.

iload   vout   0  pwl(0 0 1.5u 0 1.51u {iload} 4.3u {iload} 4.301u 0)
cload   vout   0  10p

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

.control
echo "large-capacitor variant: $&bank"
save v(dvdd) v(clk) v(en) v(ready) v(vout) v(xtop.pass_en) i(vvdd) i(vdvdd)
save v(xtop.xldo.comp) v(xtop.xldo.xea.xamp_fold_l)
tran 1n 12u 0 2n

let ivdd  = -i(vvdd)
let idvdd = -i(vdvdd)
meas tran ivdd_off   avg ivdd from=10u to=12u
meas tran idvdd_off  avg idvdd from=10u to=12u
meas tran vout_on    find v(vout) at=4.25u
meas tran vout_off   find v(vout) at=12u
meas tran ready_on   find v(ready) at=4.25u
meas tran pass_off   find v(xtop.pass_en) at=12u

let ipd_ua     = ivdd_off * 1e6
let ipd_dvdd_ua = idvdd_off * 1e6
let vout_on_v  = vout_on
let vout_off_v = vout_off
let ready_on_v = ready_on
let pass_off_v = pass_off
print ipd_ua ipd_dvdd_ua vout_on_v vout_off_v ready_on_v pass_off_v

* folding nodes at power-down, pulled down through Cc by the discharge
* (fold_l by its extracted name)
meas tran comp_low  min v(xtop.xldo.comp) from=4.3u to=12u
meas tran fold_low  min v(xtop.xldo.xea.xamp_fold_l) from=4.3u to=12u
let comp_min_v = comp_low
let fold_min_v = fold_low
print comp_min_v fold_min_v
.endc

.end
