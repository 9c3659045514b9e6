error amplifier open-loop gain at the regulator's own gate voltages
* ---------------------------------------------------------------------------
* ea_ol.sp   ea_core open loop into 5 pF, DC servo to the gate
* ---------------------------------------------------------------------------
* Two regulators at 0 and 5 mA set the two output voltages at which the
* amplifier is measured, because its top cascode headroom depends on them.
* A servo through 1 MH holds each amplifier's output there at DC and opens
* above a few mHz.

.include ../circuits/ldo.sp

.param large_cap=0

* supplies, reference
vvdd   vdd   0 {vdd}
vdvdd  dvdd  0 {dvdd}
vref   vref0 0 0.6
rref   vref0 vref 1k

* regulators setting the targets
xreg0  vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb0 fb0 vreg0 ok0 ldo
xreg5  vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb5 fb5 vreg5 ok5 ldo
iload0 vreg0 0 0
iload5 vreg5 0 5m
creg0  vreg0 0 10p
creg5  vreg5 0 10p

* amplifiers under test, each with its own reference
xref0  vdd 0 vdd 0 iref0 vdd vdd ref_beta
xref5  vdd 0 vdd 0 iref5 vdd vdd ref_beta
xea0   vdd_ea0 0 iref0 vdd 0 vref inn0 out0 comp0 ea_core
xea5   vdd 0 iref5 vdd 0 vref inn5 out5 comp5 ea_core
cout0  out0 0 5p

* supply of the 0 mA amplifier, its bias input included
vsupply0 vdd vdd_ea0 0
cout5  out5 0 5p

* servo: v(servo) = vref + target - out
vt0    target0 0 2.0
vt5    target5 0 2.0
es0    servo0 vref target0 out0 1
es5    servo5 vref target5 out5 1
ls0    servo0 inn0 1meg
ls5    servo5 inn5 1meg
cin0   inn0 acin 1
cin5   inn5 acin 1
vac    acin 0 dc 0 ac 1

.control
op
let gate0 = v(xreg0.gate)
let gate5 = v(xreg5.gate)
alter vt0 dc = $&gate0
alter vt5 dc = $&gate5
print gate0 gate5
op
let out_dc0 = v(out0)
let out_dc5 = v(out5)
let supply_ua = i(vsupply0) * 1e6
print out_dc0 out_dc5 supply_ua

ac dec 20 1 1g
meas ac gain0_db find vdb(out0) at=10
meas ac gain5_db find vdb(out5) at=10
meas ac ugbw0_hz when vdb(out0)=0 cross=1
meas ac ugbw5_hz when vdb(out5)=0 cross=1
let gain_db = min(gain0_db, gain5_db)
let ugbw_mhz = min(ugbw0_hz, ugbw5_hz) / 1e6
print gain_db ugbw_mhz

* phase margin into 5 pF
* The servo moves the phase below about 100 Hz, so the reference is taken at
* 100 kHz, where the dominant pole has already turned the phase by 90 deg.
let phase0 = cph(v(out0)) * 180 / pi
let phase5 = cph(v(out5)) * 180 / pi
meas ac phase0_ref find phase0 at=1e5
meas ac phase5_ref find phase5 at=1e5
meas ac phase0_ugbw find phase0 at=ugbw0_hz
meas ac phase5_ugbw find phase5 at=ugbw5_hz
let pm0_deg = 90 + phase0_ugbw - phase0_ref
let pm5_deg = 90 + phase5_ugbw - phase5_ref
let pm_deg = min(pm0_deg, pm5_deg)
print pm0_deg pm5_deg pm_deg
.endc

.end
