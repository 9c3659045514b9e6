loop gain of the regulator by Tian's two-injection probe
* ---------------------------------------------------------------------------
* loop.sp   loop phase and gain margin at the amplifier input
* ---------------------------------------------------------------------------

.include ../circuits/ldo.sp

.param iload=0.001
.param large_cap=0
.csparam bank={large_cap}

* supplies, reference, enables
vvdd   vdd   0 {vdd}
vdvdd  dvdd  0 {dvdd}
vref   vref0 0 0.6
rref   vref0 vref 1k
xldo   vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb inn vout vdd_ok ldo

* probe: v(inn) - v(fb) is the injected voltage, i(vprobe) runs inn to fb
vprobe inn fb dc 0 ac 1
iprobe 0   inn dc 0 ac 0

* load
iload  vout 0 {iload}
cload  vout 0 10p

.control
echo "large-capacitor variant: $&bank"
set wr_singlescale
op
print v(vout)

ac dec 40 100 1g
wrdata tian_v.txt v(fb) v(inn) i(vprobe)

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
wrdata tian_i.txt v(fb) v(inn) i(vprobe)
.endc

.end
