model: reference start, amplifier start, closed-loop release and soft start
* ---------------------------------------------------------------------------
* blocks.sp   block figures for the real-number model
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vvdd    vdd    0  {vdd}
vdvdd   dvdd   0  {dvdd}
vref    vref0  0  0.6
rref    vref0  vref  1k

* enable edges on dvdd, each through its own level shifter
vbias   bias_in   0  pwl(0 0 500n 0 501n {dvdd})
vlate   late_in   0  pwl(0 0 1000n 0 1001n {dvdd})

* ---------------------------------------------------------------------------
* Reference start from bias_en
* ---------------------------------------------------------------------------

xls_ref   dvdd vdd 0 bias_in bias_en bias_en_b  level_up
xref      vdd 0 bias_en bias_en_b iref_r ibst_r ref_beta
xdiode    iref_r  iref_r  load_r  load_r  sg13_hv_pmos w=4u l=2u ng=1
vload_r   load_r  0  {vdd}
xw_ref    iref_r  0  cparasitic c=20f

* ---------------------------------------------------------------------------
* Amplifier into the pass stage, loop open at inn
* ---------------------------------------------------------------------------
* Both cases release at 1 us with inn at vss. In the slew case the amplifier
* runs from time 0, and in the start case amp_en rises with pass_en, so the
* gate moves later by the amplifier's own start time. The load-edge boost
* gets no bias here (ibst left open), because at a full input step it would
* pull the gate down many times faster than the amplifier does.
* The loads need headroom as in the wake bench, so that they do not pull
* vout below ground through the discharge switch.

xls_pass  dvdd vdd 0 late_in pass_en pass_en_b  level_up

xref_s    vdd 0 vdd 0 iref_s ibst_s ref_beta
xea_s     vdd 0 iref_s vdd 0 vref 0 gate_s comp_s ea_core
xpass_s   vdd 0 gate_s comp_s fb_s vout_s pass_en pass_en_b vref open_s pass_stage
bload_s   vout_s  0  i = 1m * min(1, max(v(vout_s), 0) / 0.1)
cload_s   vout_s  0  10p

xls_amp   dvdd vdd 0 late_in amp_en amp_en_b  level_up
xref_a    vdd 0 vdd 0 iref_a ibst_a ref_beta
xea_a     vdd 0 iref_a amp_en amp_en_b vref 0 gate_a comp_a ea_core
xpass_a   vdd 0 gate_a comp_a fb_a vout_a pass_en pass_en_b vref open_a pass_stage
bload_a   vout_a  0  i = 1m * min(1, max(v(vout_a), 0) / 0.1)
cload_a   vout_a  0  10p

* wire loads as in the regulator
xw_iref_s iref_s  0  cparasitic c=20f
xw_gate_s gate_s  0  cparasitic c=30f
xw_comp_s comp_s  0  cparasitic c=30f
xw_ibst_s open_s  0  cparasitic c=20f
xw_iref_a iref_a  0  cparasitic c=20f
xw_gate_a gate_a  0  cparasitic c=30f
xw_comp_a comp_a  0  cparasitic c=30f
xw_ibst_a open_a  0  cparasitic c=20f

* ---------------------------------------------------------------------------
* Closed-loop release with the soft start
* ---------------------------------------------------------------------------
* The regulator at 1 mA with the reference and the amplifier running and the
* boost biased from ref_beta, released at 1 us through its own shifter. The
* boost's pull-up resists the soft start's ramp, so vout lags it by more than
* the loop's unity-gain frequency alone would give.

xls_c     dvdd vdd 0 late_in pass_en_c pass_en_c_b  level_up
xref_c    vdd 0 vdd 0 iref_c ibst_c ref_beta
xss_c     vdd 0 vref pass_en_c pass_en_c_b vref_ss_c soft_start
xea_c     vdd 0 iref_c vdd 0 vref_ss_c fb_c gate_c comp_c ea_core
xpass_c   vdd 0 gate_c comp_c fb_c vout_c pass_en_c pass_en_c_b vref_ss_c ibst_c pass_stage
bload_c   vout_c  0  i = 1m * min(1, max(v(vout_c), 0) / 0.1)
cload_c   vout_c  0  10p

xw_iref_c iref_c    0  cparasitic c=20f
xw_gate_c gate_c    0  cparasitic c=30f
xw_comp_c comp_c    0  cparasitic c=30f
xw_inn_c  fb_c      0  cparasitic c=10f
xw_ss_c   vref_ss_c 0  cparasitic c=10f
xw_ibst_c ibst_c    0  cparasitic c=20f

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* The release is timed from the dvdd edge of pass_en, where the model sees it.
* track_tau_s is the area between vref_ss and fb, each over its final value,
* from the point where fb leaves 0 V. A first-order lag from that point has
* exactly this area as its time constant.

.control
save vdd dvdd bias_in late_in bias_en pass_en amp_en gate_s gate_a gate_c fb_c vref_ss_c i(vload_r)
tran 0.5n 4u 0 0.5n

let half_dvdd = v(dvdd)[0] / 2

* reference, 5% band of its final current
let iref = -i(vload_r)
meas tran edge_bias when v(bias_in)=$&half_dvdd rise=1
meas tran iref_final avg iref from=3.5u to=4u
let band_ref = abs(iref - iref_final) - 0.05 * abs(iref_final)
meas tran ref_settle when band_ref=0 cross=last from=500n to=3.5u
let ref_start_s = ref_settle - edge_bias
print ref_start_s

* closed-loop release: gate drive at 1 mA, time until fb leaves 0 V
meas tran edge_late when v(late_in)=$&half_dvdd rise=1
meas tran fb_final avg v(fb_c) from=3.8u to=4u
meas tran gate_final avg v(gate_c) from=3.8u to=4u
let gate_drop_v = v(vdd)[0] - gate_final
let fb_start = 0.01 * fb_final
meas tran fb_start_at when v(fb_c)=$&fb_start rise=1
let gate_slew_v_per_s = gate_drop_v / (fb_start_at - edge_late)
print gate_drop_v gate_slew_v_per_s

* soft start, 10% to 90% of its final value
meas tran ss_final avg v(vref_ss_c) from=3.8u to=4u
let ss_low = 0.1 * ss_final
let ss_high = 0.9 * ss_final
meas tran ss_low_at when v(vref_ss_c)=$&ss_low rise=1
meas tran ss_high_at when v(vref_ss_c)=$&ss_high rise=1
let soft_start_tau_s = (ss_high_at - ss_low_at) / ln(9)
print soft_start_tau_s

* ramp tracking
let lag = v(vref_ss_c) / ss_final - v(fb_c) / fb_final
meas tran lag_area integ lag from=$&fb_start_at to=4u
let track_tau_s = lag_area
print track_tau_s

* amplifier start: gate delay when amp_en rises with pass_en, open loop
let gate_level = v(vdd)[0] - gate_drop_v
meas tran gate_slew_at when v(gate_s)=$&gate_level fall=1
meas tran gate_start_at when v(gate_a)=$&gate_level fall=1
let amp_start_s = gate_start_at - gate_slew_at
print amp_start_s
.endc

.end
