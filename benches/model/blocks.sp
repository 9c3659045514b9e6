model: reference start, soft start ramp and closed-loop tracking of the ramp
* ---------------------------------------------------------------------------
* blocks.sp   block figures for the real-number model
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vvdd    vdd    0  {vdd}
vdvdd   dvdd   0  {dvdd}
vref    vref0  0  0.6
rref    vref0  vref  1k

* Enable edges on dvdd, each through its own level shifter. pass_en follows
* bias_en by 0.25 us, as in the wake bench at 20 MHz.
vbias   bias_in   0  pwl(0 0 500n 0 501n {dvdd})
vpass   pass_in   0  pwl(0 0 750n 0 751n {dvdd})

* ---------------------------------------------------------------------------
* Reference start from bias_en
* ---------------------------------------------------------------------------

xls_ref   dvdd vdd 0 bias_in bias_en_r bias_en_r_b  level_up
xref      vdd 0 bias_en_r bias_en_r_b iref_r ibst_r iramp_r ref_beta
xdiode    iref_r  iref_r  load_r  load_r  sg13_hv_pmos w=4u l=2u ng=1
vload_r   load_r  0  {vdd}
vramp_r   vdd  iramp_r  0
xw_ref    iref_r  0  cparasitic c=20f

* ---------------------------------------------------------------------------
* Regulator core, enabled as by wake_seq
* ---------------------------------------------------------------------------
* The reference, the amplifier and the boost's bias start with bias_en, and
* the soft start's ramp with pass_en, at 1 mA. The loop is closed at fb.

xls_bias  dvdd vdd 0 bias_in bias_en bias_en_b  level_up
xls_amp   dvdd vdd 0 bias_in amp_en  amp_en_b   level_up
xls_pass  dvdd vdd 0 pass_in pass_en pass_en_b  level_up

xref_c    vdd 0 bias_en bias_en_b iref_c ibst_c iramp_c ref_beta
xss_c     vdd 0 vref iramp_c comp_c vout_c bias_en bias_en_b pass_en pass_en_b vref_ss_c ramp_c soft_start
xea_c     vdd 0 iref_c amp_en amp_en_b vref_ss_c fb_c gate_c comp_c ea_core
xpass_c   vdd 0 gate_c comp_c fb_c vout_c bias_en bias_en_b pass_en pass_en_b vref_ss_c ibst_c ramp_c pass_stage
bload_c   vout_c  0  i = 1m * min(1, max(v(vout_c), 0) / 0.1)
cload_c   vout_c  0  10p

* wire loads as in the regulator
xw_iref_c  iref_c    0  cparasitic c=20f
xw_gate_c  gate_c    0  cparasitic c=30f
xw_comp_c  comp_c    0  cparasitic c=30f
xw_inn_c   fb_c      0  cparasitic c=10f
xw_ss_c    vref_ss_c 0  cparasitic c=10f
xw_ibst_c  ibst_c    0  cparasitic c=20f
xw_iramp_c iramp_c   0  cparasitic c=10f
xw_ramp_c  ramp_c    0  cparasitic c=10f

* Every node gets 1 TOhm to ground, as in the wake bench, because the
* operating point with the blocks disabled does not always converge.
.option rshunt=1e12

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* ramp_s and release_settle_s are timed from the dvdd edge of pass_en,
* where the model sees it. The ramp ends when ramp falls, as the soft
* start's latch (done) sets, so a ramp capacitor drawn too large shows as a
* longer ramp. The run is long enough for a ramp four times too slow.
* The reference start is read at half the final current. The 5% band used
* before is reached about 0.48 us after bias_en at ss_3v0_m40, later than
* pass_en, while the ramp already runs at its full length from pass_en.

.control
save vdd dvdd bias_in pass_in ramp_c fb_c vref_ss_c i(vload_r)
tran 0.5n 3u 0 0.5n

let half_dvdd = v(dvdd)[0] / 2
let half_vdd = v(vdd)[0] / 2

* reference, half its final current
let iref = -i(vload_r)
meas tran edge_bias when v(bias_in)=$&half_dvdd rise=1
meas tran iref_final avg iref from=2.5u to=3u
let iref_half = iref_final / 2
meas tran ref_half_at when iref=$&iref_half rise=1 from=500n
let ref_start_s = ref_half_at - edge_bias
print ref_start_s

* ramp from pass_en until the comparator trips
meas tran edge_pass when v(pass_in)=$&half_dvdd rise=1
meas tran ramp_end_at when v(ramp_c)=$&half_vdd fall=1
let ramp_s = ramp_end_at - edge_pass
print ramp_s

* fb within 1% of its final value for good
meas tran fb_final avg v(fb_c) from=2.8u to=3u
let fb_error = abs(v(fb_c) / fb_final - 1) - 0.01
meas tran fb_settle_at when fb_error=0 cross=last
let release_settle_s = fb_settle_at - edge_pass
print release_settle_s
.endc

.end
