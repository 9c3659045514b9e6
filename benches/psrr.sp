supply rejection at 1 mA
* ---------------------------------------------------------------------------
* psrr.sp   vout over vdd, AC
* ---------------------------------------------------------------------------

.include ../circuits/ldo.sp

.param iload=0.001
.param large_cap=0
.csparam bank={large_cap}

* supplies, reference, enables
vvdd   vdd   0 dc {vdd} ac 1
vdvdd  dvdd  0 {dvdd}
vref   vref0 0 0.6
rref   vref0 vref 1k
xldo   vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb fb vout vdd_ok ldo

* load
iload  vout 0 {iload}
cload  vout 0 10p

.control
echo "large-capacitor variant: $&bank"
op
print v(vout)
ac dec 20 100 100meg
meas ac gain_10k_db find vdb(vout) at=10k
meas ac gain_100k_db find vdb(vout) at=100k
meas ac gain_1meg_db find vdb(vout) at=1meg
let psrr_10k_db = -gain_10k_db
let psrr_100k_db = -gain_100k_db
let psrr_1meg_db = -gain_1meg_db
print psrr_10k_db psrr_100k_db psrr_1meg_db

set wr_singlescale
set wr_vecnames
let rejection_db = -vdb(vout)
wrdata psrr.txt rejection_db
.endc

.end
