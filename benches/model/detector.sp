model: vdd-good detector start from en and its thresholds, through its shifters
* ---------------------------------------------------------------------------
* detector.sp   vdd-good detector figures for the real-number model
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdvdd   dvdd   0  {dvdd}
vref    vref0  0  0.6
rref    vref0  vref  1k

* ---------------------------------------------------------------------------
* Supply and host enable
* ---------------------------------------------------------------------------
* vdd holds the corner's value while en rises at 1 us, then falls to 2.0 V
* and returns at 20 mV/us, as in the vdd_good bench. The thresholds are
* read on that ramp.

.param tfall = {5u + (vdd - 2.0) * 50u}
.param trise = {tfall + 2u}
.param tback = {trise + (vdd - 2.0) * 50u}

vvdd    vdd    0  pwl(0 {vdd} 5u {vdd} {tfall} 2.0 {trise} 2.0 {tback} {vdd})
ven     en0    0  pwl(0 0 1u 0 1.001u {dvdd})
ren     en0    en     500
cen     en     0  0.5p

* ---------------------------------------------------------------------------
* Detector between the sequencer's input cells
* ---------------------------------------------------------------------------
* Both en and vdd_ok enter the sequencer through one buffer each, so their
* delays cancel and the start is read at the level_down output.

xls_en    dvdd vdd 0 en en_vdd en_vdd_b  level_up
xgood     vdd 0 vref en_vdd en_vdd_b ok_vdd  vdd_good
xok       dvdd 0 ok_vdd vdd_ok  level_down

xin_en    en_in    en      dvdd 0  sg13g2_buf_1
xin_ok    vdd_ok_b vdd_ok  dvdd 0  sg13g2_buf_1

* wire loads as in the macro
xw_ok     ok_vdd   0  cparasitic c=5f
xw_vddok  vdd_ok   0  cparasitic c=5f
xw_en_in  en_in    0  cparasitic c=2f
xw_ok_b   vdd_ok_b 0  cparasitic c=2f

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

* With en low the detector's divider floats, so the operating point fails
* and ngspice falls back to a transient one. ok_before_v shows that vdd_ok
* still starts low.

.control
save vdd dvdd en vdd_ok
tran 1n 170u 0 2n

let half_dvdd = v(dvdd)[0] / 2

* start from en
meas tran ok_before_v max v(vdd_ok) from=0.2u to=1u
print ok_before_v
meas tran edge_en when v(en)=$&half_dvdd rise=1
meas tran edge_ok when v(vdd_ok)=$&half_dvdd rise=1
let ok_start_s = edge_ok - edge_en
print ok_start_s

* thresholds on the supply ramp
meas tran vdd_fall_v find v(vdd) when v(vdd_ok)=$&half_dvdd fall=1
meas tran vdd_rise_v find v(vdd) when v(vdd_ok)=$&half_dvdd rise=2
print vdd_fall_v vdd_rise_v
.endc

.end
