model: regulated output at 0 and 5 mA and supply rejection at 1 mA
* ---------------------------------------------------------------------------
* ldo_static.sp   model figures of the whole regulator, enables high
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/ldo.sp

.param large_cap=0

* ---------------------------------------------------------------------------
* Supplies, reference, regulators at 0, 1 and 5 mA
* ---------------------------------------------------------------------------

vvdd    vdd    0  dc {vdd} ac 1
vdvdd   dvdd   0  {dvdd}
vref    vref0  0  0.6
rref    vref0  vref  1k

xreg0   vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb0 fb0 vout0 ok0 ldo
xreg1   vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb1 fb1 vout1 ok1 ldo
xreg5   vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb5 fb5 vout5 ok5 ldo

iload0  vout0  0  0
iload1  vout1  0  1m
iload5  vout5  0  5m
cload0  vout0  0  10p
cload1  vout1  0  10p
cload5  vout5  0  10p

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* The rejection is taken as the complex ratio vout1 / vdd, so its sign at low
* frequency gives the direction of the line regulation.

.control
op
let vdd_v         = v(vdd)
let vref_v        = v(vref)
let divider_ratio = v(fb0) / v(vout0)
let vout0_v       = v(vout0)
let vout5_v       = v(vout5)
print vdd_v vref_v divider_ratio vout0_v vout5_v

ac dec 20 10 100meg
set wr_singlescale
set wr_vecnames
wrdata rejection.txt v(vout1)
meas ac gain_10k_db find vdb(vout1) at=10k
let psrr_10k_db = -gain_10k_db
print psrr_10k_db
.endc

.end
