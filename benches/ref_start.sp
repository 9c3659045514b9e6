ref_start: beta-multiplier start-up from the enable edge and from a supply ramp
* ---------------------------------------------------------------------------
* ref_start.sp   reference start-up, enable steps and supply ramp
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Step case: vdd up, bias_en high 1 to 9 us and again from 13 us
* ---------------------------------------------------------------------------
* The reference, its level shifter and the load diode each have their own
* source, so that the load current and each block's supply current can be
* read from the source currents.

vdvdd_step   dvdd_step       0  {dvdd}
vshift_step  vdd_shift_step  0  {vdd}
vref_step    vdd_step        0  {vdd}
vload_step   load_step       0  {vdd}
ven_step     en_step         0  pulse(0 {dvdd} 1u 1n 1n 8u 12u)

xbuf_step    en_buf_step en_step dvdd_step 0  sg13g2_buf_2
xshift_step  dvdd_step vdd_shift_step 0 en_buf_step bias_en_step bias_en_b_step  level_up
xref_step    vdd_step 0 bias_en_step bias_en_b_step iref_step vdd_step iramp_step ref_beta

* next stages' input diodes and the wire to them
xdiode_step  iref_step iref_step load_step load_step  sg13_hv_pmos w=4u l=2u ng=1
xw_step      iref_step 0  cparasitic c=20f
xramp_step   iramp_step iramp_step vdd_step vdd_step  sg13_hv_pmos w=2u l=1u ng=1

* ---------------------------------------------------------------------------
* Ramp case: vdd ramps 0 to vdd in 10 us, bias_en high throughout
* ---------------------------------------------------------------------------

vdvdd_ramp   dvdd_ramp       0  {dvdd}
vshift_ramp  vdd_shift_ramp  0  pwl(0 0 10u {vdd})
vref_ramp    vdd_ramp        0  pwl(0 0 10u {vdd})
vload_ramp   load_ramp       0  pwl(0 0 10u {vdd})
ven_ramp     en_ramp         0  {dvdd}

xbuf_ramp    en_buf_ramp en_ramp dvdd_ramp 0  sg13g2_buf_2
xshift_ramp  dvdd_ramp vdd_shift_ramp 0 en_buf_ramp bias_en_ramp bias_en_b_ramp  level_up
xref_ramp    vdd_ramp 0 bias_en_ramp bias_en_b_ramp iref_ramp vdd_ramp iramp_ramp ref_beta

xdiode_ramp  iref_ramp iref_ramp load_ramp load_ramp  sg13_hv_pmos w=4u l=2u ng=1
xw_ramp      iref_ramp 0  cparasitic c=20f
xramp_ramp   iramp_ramp iramp_ramp vdd_ramp vdd_ramp  sg13_hv_pmos w=2u l=1u ng=1

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Every current comes from this transient. The final current is the mean of
* the last 2 us of an on-state, and the settling time is the last crossing
* of the 5% band within that on-state.

.control
save v(en_buf_step) v(dvdd_step) v(vdd_step) v(bias_en_step)
save i(vload_step) i(vref_step) i(vshift_step) i(vload_ramp)
save @n.xref_step.xkick.nsg13_hv_pmos[ids] @n.xref_ramp.xkick.nsg13_hv_pmos[ids]
save @n.xref_step.xout.nsg13_hv_nmos[ids]
tran 1n 16u 0 5n

* first enable
let iload_step = -i(vload_step)
let half_dvdd = v(dvdd_step)[0] / 2
meas tran edge_first when v(en_buf_step)=$&half_dvdd rise=1
meas tran final_first avg iload_step from=7u to=9u
let band_first = abs(iload_step - final_first) - 0.05 * final_first
meas tran settle_first when band_first=0 cross=last from=1u to=9u
meas tran kick_on avg @n.xref_step.xkick.nsg13_hv_pmos[ids] from=7u to=9u
meas tran supply_on avg i(vref_step) from=7u to=9u

let t_start_us = (settle_first - edge_first) * 1e6
let iref_ua    = final_first * 1e6
let istart_na  = abs(kick_on) * 1e9
let isupply_ua = -supply_on * 1e6
print t_start_us iref_ua istart_na isupply_ua

* power-down after a run
meas tran supply_off avg i(vref_step) from=11u to=12.9u
meas tran output_off avg @n.xref_step.xout.nsg13_hv_nmos[ids] from=11u to=12.9u

let ipd_ref_na  = -supply_off * 1e9
let iref_off_na = abs(output_off) * 1e9
print ipd_ref_na iref_off_na

* second enable
meas tran edge_second when v(en_buf_step)=$&half_dvdd rise=2
meas tran final_second avg iload_step from=15u to=16u
let band_second = abs(iload_step - final_second) - 0.05 * final_second
meas tran settle_second when band_second=0 cross=last from=13u to=16u

let t_restart_us = (settle_second - edge_second) * 1e6
print t_restart_us

* level shifter
let half_vdd = v(vdd_step)[0] / 2
let low_vdd  = v(vdd_step)[0] / 10
let high_vdd = v(vdd_step)[0] * 0.9
meas tran shift_first when v(bias_en_step)=$&half_vdd rise=1
meas tran rise_low when v(bias_en_step)=$&low_vdd rise=1
meas tran rise_high when v(bias_en_step)=$&high_vdd rise=1
meas tran fall_high when v(bias_en_step)=$&high_vdd fall=1
meas tran fall_low when v(bias_en_step)=$&low_vdd fall=1
meas tran shift_on avg i(vshift_step) from=7u to=9u
meas tran shift_off avg i(vshift_step) from=11u to=12.9u

let t_shift_ns    = (shift_first - edge_first) * 1e9
let t_rise_ns     = (rise_high - rise_low) * 1e9
let t_fall_ns     = (fall_low - fall_high) * 1e9
let ishift_on_na  = -shift_on * 1e9
let ishift_off_na = -shift_off * 1e9
print t_shift_ns t_rise_ns t_fall_ns ishift_on_na ishift_off_na

* supply ramp, timed from the start of the ramp
let iload_ramp = -i(vload_ramp)
meas tran final_ramp avg iload_ramp from=14u to=16u
let band_ramp = abs(iload_ramp - final_ramp) - 0.05 * final_ramp
meas tran settle_ramp when band_ramp=0 cross=last
meas tran kick_ramp avg @n.xref_ramp.xkick.nsg13_hv_pmos[ids] from=14u to=16u

let t_ramp_start_us = settle_ramp * 1e6
let iref_ramp_ua    = final_ramp * 1e6
let istart_ramp_na  = abs(kick_ramp) * 1e9
print t_ramp_start_us iref_ramp_ua istart_ramp_na
.endc

.end
