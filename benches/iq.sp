quiescent current at no load
* ---------------------------------------------------------------------------
* iq.sp   vdd current with enables held high, no load
* ---------------------------------------------------------------------------
* Taken from a transient after settling, because an operating point that
* fails falls back to a transient by itself and can leave the shifters
* undecided.

.include ../circuits/ldo.sp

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

.control
save vout vvdd#branch
tran 5n 6u
meas tran ivdd avg i(vvdd) from=4u to=6u
meas tran vout_v avg v(vout) from=4u to=6u
let iq_ua = -ivdd * 1e6
print iq_ua
.endc

.end
