boost_loop: output impedance with the load-edge boost held in its active region
* ---------------------------------------------------------------------------
* boost_loop.sp   vout impedance against the bare output capacitance
* ---------------------------------------------------------------------------
* The boost is a loop of its own (vout, fb_copy, pair, mirrors, gate, pass
* device) that acts only past its dead zone, so at rest an AC run does not
* see it. A test current into each mirror input holds both mirrors
* conducting, as they are while an edge is tracked, and the loop's damping
* then shows in the output impedance. Its ratio to the impedance of the
* 60 pF alone is 1 / |1 + T| of the loop gain T: a peak of 6 dB means the
* loop passes within 0.5 of -1, and 0 dB or less a well-damped loop.

.include ../circuits/ldo.sp

.param iload=0.001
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

* mirrors held active
* 0.2 uA into each input is 0.075 uA past the sinks' 1.125 uA at balance.
iup    0 xldo.xpass.up_in   0.2u
idown  0 xldo.xpass.down_in 0.2u

* impedance probe
iprobe 0 vout dc 0 ac 1

.control
op
let rest_vout_v = v(vout)
let rest_up_v = v(xldo.xpass.up_in)
let rest_down_v = v(xldo.xpass.down_in)
print rest_vout_v rest_up_v rest_down_v

ac dec 40 100k 300meg
let ratio_db = db(mag(v(vout)) * 2 * pi * frequency * 60p)
meas ac peak_db max ratio_db from=3meg to=200meg
meas ac ratio_10m_db find ratio_db at=10meg
meas ac ratio_30m_db find ratio_db at=30meg
.endc

.end
