output voltage with enables held high
* ---------------------------------------------------------------------------
* dc_out.sp   regulated output, amplifier offset and gate headroom
* ---------------------------------------------------------------------------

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
save vdd vout fb vref xldo.gate xldo.comp xldo.xea.xamp_mid_r xldo.xpass.down_in xldo.xpass.up_in
tran 5n 4u
meas tran vout_v avg v(vout) from=3u to=4u
let input_error = v(fb) - v(vref)
let cascode_vsd = v(xldo.xea.xamp_mid_r) - v(xldo.gate)
let stack_vds = v(xldo.gate) - v(xldo.comp)
let gate_vsg = v(vdd) - v(xldo.gate)
meas tran offset_v avg input_error from=3u to=4u
meas tran gate_headroom_v avg gate_vsg from=3u to=4u

* load-edge boost at rest
* Both mirror inputs must sit well below threshold, so that neither output
* mirror conducts.
meas tran boost_down_v avg v(xldo.xpass.down_in) from=3u to=4u
meas tran boost_up_v avg v(xldo.xpass.up_in) from=3u to=4u

* gate against the amplifier's swing
* Top: Vsd of the pMOS output cascode. Bottom: Vds of the nMOS cascode and
* its shield above the folding node. Inner nets of the drawn core carry the
* extracted names (xamp/mid_r is xamp_mid_r).
meas tran cascode_vsd_v avg cascode_vsd from=3u to=4u
meas tran stack_vds_v avg stack_vds from=3u to=4u
let offset_mv = offset_v * 1000
print offset_mv
.endc

.end
