model: reference start, amplifier slew and start, soft start, loop unity gain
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
* Slew case: the amplifier runs from time 0 and pass_en rises at 1 us with
* inn at vss, so the amplifier pulls the gate down with its whole output
* current. Start case: amp_en rises with pass_en, so the gate moves later by
* the amplifier's own start time. The load-edge boost gets no bias in both
* cases (ibst left open), because at a full input step it would pull the gate
* down many times faster than in a wake, where it sits near its dead zone.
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

* Loop case: the regulator at 1 mA with its loop closed at DC through 1 MH
* and driven at inn through 1 F, so v(fb_l) is the loop gain above a few mHz.
xref_l    vdd 0 vdd 0 iref_l ibst_l ref_beta
xea_l     vdd 0 iref_l vdd 0 vref inn_l gate_l comp_l ea_core
xpass_l   vdd 0 gate_l comp_l fb_l vout_l vdd 0 vref ibst_l pass_stage
lbreak    fb_l    inn_l  1meg
cbreak    inn_l   drive  1
vdrive    drive   0  dc 0 ac 1
iload_l   vout_l  0  1m
cload_l   vout_l  0  10p

* wire loads as in the regulator
xw_iref_s iref_s  0  cparasitic c=20f
xw_gate_s gate_s  0  cparasitic c=30f
xw_comp_s comp_s  0  cparasitic c=30f
xw_ibst_s open_s  0  cparasitic c=20f
xw_iref_a iref_a  0  cparasitic c=20f
xw_gate_a gate_a  0  cparasitic c=30f
xw_comp_a comp_a  0  cparasitic c=30f
xw_ibst_a open_a  0  cparasitic c=20f
xw_iref_l iref_l  0  cparasitic c=20f
xw_gate_l gate_l  0  cparasitic c=30f
xw_comp_l comp_l  0  cparasitic c=30f
xw_inn_l  inn_l   0  cparasitic c=10f
xw_ibst_l ibst_l  0  cparasitic c=20f

* ---------------------------------------------------------------------------
* Soft start from pass_en
* ---------------------------------------------------------------------------

xss       vdd 0 vref pass_en pass_en_b vref_ss soft_start
xw_ss     vref_ss 0  cparasitic c=10f

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* The gate target is the pass device's own gate drive at 1 mA, from the
* loop case's operating point.

.control
save vdd dvdd bias_in late_in bias_en pass_en amp_en gate_s gate_a gate_l vref_ss vref fb_l i(vload_r)
op
let gate_drop_v = v(vdd) - v(gate_l)
print gate_drop_v
set gate_drop = $&gate_drop_v

ac dec 20 100 1g
meas ac loop_ugf_hz when vdb(fb_l)=0 fall=1
print loop_ugf_hz

tran 0.5n 3u 0 0.5n

* reference, 5% band of its final current
let iref = -i(vload_r)
let half_dvdd = v(dvdd)[0] / 2
let half_vdd = v(vdd)[0] / 2
meas tran edge_bias when v(bias_in)=$&half_dvdd rise=1
meas tran iref_final avg iref from=2.5u to=3u
let band_ref = abs(iref - iref_final) - 0.05 * abs(iref_final)
meas tran ref_settle when band_ref=0 cross=last from=500n to=2.5u
let ref_start_s = ref_settle - edge_bias
print ref_start_s

* gate slew from release, and its delay when the amplifier starts too
let gate_level = v(vdd)[0] - $gate_drop
meas tran edge_pass when v(pass_en)=$&half_vdd rise=1
meas tran gate_slew_at when v(gate_s)=$&gate_level fall=1
meas tran gate_start_at when v(gate_a)=$&gate_level fall=1
let gate_slew_v_per_s = $gate_drop / (gate_slew_at - edge_pass)
let amp_start_s = gate_start_at - gate_slew_at
print gate_slew_v_per_s amp_start_s

* soft start, 10% to 90% of its final value
meas tran ss_final avg v(vref_ss) from=2.8u to=3u
let ss_low = 0.1 * ss_final
let ss_high = 0.9 * ss_final
meas tran ss_low_at when v(vref_ss)=$&ss_low rise=1
meas tran ss_high_at when v(vref_ss)=$&ss_high rise=1
let soft_start_tau_s = (ss_high_at - ss_low_at) / ln(9)
print soft_start_tau_s
.endc

.end
