vdd_good: vdd window detector thresholds, current, start, fall response and 1 us ramps
* ---------------------------------------------------------------------------
* vdd_good.sp   detector with its shifters, nine supply cases
* ---------------------------------------------------------------------------
* Each case has its own detector, shifters and sources, so that the
* detector's current is read from its own vdd source. ok is read after
* level_down (vdd_ok), as the sequencer sees it. Every vdd starts at 0 V and
* reaches its first level in 1 us, because an operating point with vdd up
* has to pick a side of each hysteresis and level_up latch, and at
* ff_3v6_m40 it found none.

vdvdd     dvdd   0  {dvdd}
vref      vref0  0  0.6
rref      vref0  vref  1k

* ---------------------------------------------------------------------------
* Detector with its loads
* ---------------------------------------------------------------------------
* level_up and the detector run from separate sources with one waveform, and
* the host enable passes a dvdd buffer as in the macro.

.subckt vdd_good_load dvdd vdd vdd_shift vref host_en vdd_ok
xbuf      en_buf   host_en  dvdd  0  sg13g2_buf_2
xshift    dvdd vdd_shift 0 en_buf en en_b  level_up
xdet      vdd 0 vref en en_b ok  vdd_good
xdown     dvdd 0 ok vdd_ok  level_down
xseq      seq_in vdd_ok dvdd 0  sg13g2_buf_1
xw_en     en      0  cparasitic c=5f
xw_en_b   en_b    0  cparasitic c=5f
xw_ok     ok      0  cparasitic c=10f
xw_vdd_ok vdd_ok  0  cparasitic c=5f
xw_seq    seq_in  0  cparasitic c=2f
.ends vdd_good_load

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------

* thresholds: 2.0 to 3.3 V and back at 20 mV/us
vdd_th    vdd_th    0  pwl(0 0 1u 2.0 2u 2.0 67u 3.3 72u 3.3 137u 2.0)
vsh_th    vsh_th    0  pwl(0 0 1u 2.0 2u 2.0 67u 3.3 72u 3.3 137u 2.0)
ven_th    en_th     0  {dvdd}
xcase_th  dvdd vdd_th vsh_th vref en_th ok_th  vdd_good_load

* start: vdd steady at 3.0 V, host enable at 2 us
vdd_st    vdd_st    0  pwl(0 0 1u 3.0)
vsh_st    vsh_st    0  pwl(0 0 1u 3.0)
ven_st    en_st     0  pwl(0 0 2u 0 2.001u {dvdd})
xcase_st  dvdd vdd_st vsh_st vref en_st ok_st  vdd_good_load

* start below range: vdd steady at 2.3 V, host enable at 2 us
vdd_sl    vdd_sl    0  pwl(0 0 1u 2.3)
vsh_sl    vsh_sl    0  pwl(0 0 1u 2.3)
ven_sl    en_sl     0  pwl(0 0 2u 0 2.001u {dvdd})
xcase_sl  dvdd vdd_sl vsh_sl vref en_sl ok_sl  vdd_good_load

* current: corner vdd, enabled to 8 us, then disabled
vdd_cur   vdd_cur   0  pwl(0 0 1u {vdd})
vsh_cur   vsh_cur   0  pwl(0 0 1u {vdd})
ven_cur   en_cur    0  pwl(0 {dvdd} 8u {dvdd} 8.001u 0)
xcase_cur dvdd vdd_cur vsh_cur vref en_cur ok_cur  vdd_good_load

* fall: 3.3 to 0 V in 1 us from 10 us
vdd_fa    vdd_fa    0  pwl(0 0 1u 3.3 10u 3.3 11u 0)
vsh_fa    vsh_fa    0  pwl(0 0 1u 3.3 10u 3.3 11u 0)
ven_fa    en_fa     0  {dvdd}
xcase_fa  dvdd vdd_fa vsh_fa vref en_fa ok_fa  vdd_good_load

* ramp: 0 to 3.3 V in 10 us, enabled throughout
vdd_ra    vdd_ra    0  pwl(0 0 1u 0 11u 3.3)
vsh_ra    vsh_ra    0  pwl(0 0 1u 0 11u 3.3)
ven_ra    en_ra     0  {dvdd}
xcase_ra  dvdd vdd_ra vsh_ra vref en_ra ok_ra  vdd_good_load

* low supply: vdd ramps to 1.6 V and holds, enabled throughout
vdd_lo    vdd_lo    0  pwl(0 0 1u 0 3u 1.6)
vsh_lo    vsh_lo    0  pwl(0 0 1u 0 3u 1.6)
ven_lo    en_lo     0  {dvdd}
xcase_lo  dvdd vdd_lo vsh_lo vref en_lo ok_lo  vdd_good_load

* fast ramp: 0 to 3.3 V in 1 us, enabled throughout
vdd_fr    vdd_fr    0  pwl(0 0 1u 3.3)
vsh_fr    vsh_fr    0  pwl(0 0 1u 3.3)
ven_fr    en_fr     0  {dvdd}
xcase_fr  dvdd vdd_fr vsh_fr vref en_fr ok_fr  vdd_good_load

* stop under: 1 us ramp from 0 V that stops 50 mV under the falling
* threshold, enabled throughout. The level comes from this run's own slow
* falling threshold, so the first run holds it at 0 V and the second run
* sets it (see below).
.param stop_level=0
vdd_su    vdd_su    0  pwl(0 0 1u {stop_level})
vsh_su    vsh_su    0  pwl(0 0 1u {stop_level})
ven_su    en_su     0  {dvdd}
xcase_su  dvdd vdd_su vsh_su vref en_su ok_su  vdd_good_load

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

.control
save v(dvdd) v(vdd_th) v(ok_th) v(xcase_st.en_buf) v(ok_st) v(ok_sl)
save i(vdd_cur) v(ok_cur) v(vdd_fa) v(ok_fa) v(vdd_ra) v(ok_ra) v(ok_lo)
save v(vdd_fr) v(ok_fr) v(ok_su)
tran 2n 137u 0 10n

let half_dvdd = v(dvdd)[0] / 2

* thresholds
meas tran vth_rise_v find v(vdd_th) when v(ok_th)=$&half_dvdd rise=1 from=2u
meas tran vth_fall_v find v(vdd_th) when v(ok_th)=$&half_dvdd fall=1 from=2u
let hysteresis_mv = (vth_rise_v - vth_fall_v) * 1000
print hysteresis_mv

* start
meas tran edge_st when v(xcase_st.en_buf)=$&half_dvdd rise=1
meas tran ok_up_st when v(ok_st)=$&half_dvdd rise=1
let t_start_ns = (ok_up_st - edge_st) * 1e9
print t_start_ns
meas tran ok_start_low_v max v(ok_sl) from=1.5u to=8u

* supply current, and vdd_ok while disabled
meas tran ion avg i(vdd_cur) from=6u to=8u
meas tran ioff avg i(vdd_cur) from=12u to=16u
meas tran ok_off_v max v(ok_cur) from=8.5u to=16u
let ivdd_on_ua  = -ion * 1e6
let ivdd_off_ua = -ioff * 1e6
print ivdd_on_ua ivdd_off_ua

* fall response
meas tran ok_before_fall_v find v(ok_fa) at=10u
meas tran v_at_low_v find v(vdd_fa) when v(ok_fa)=$&half_dvdd fall=1 from=9u

* supply ramp from 0 V and the low supply
meas tran v_ramp_ok_v find v(vdd_ra) when v(ok_ra)=$&half_dvdd rise=1
meas tran ok_1v6_v max v(ok_lo) from=1u to=16u

* fast ramp: vdd at the rise of vdd_ok, against the slow-ramp threshold
meas tran v_fast_rise_v find v(vdd_fr) when v(ok_fr)=$&half_dvdd rise=1
let fast_rise_error_mv = (v_fast_rise_v - vth_rise_v) * 1000
print fast_rise_error_mv

* stop under: a second, short run with the level set 50 mV under the falling
* threshold just measured. reset keeps the run's mismatch draw.
let stop_level_v = vth_fall_v - 0.05
print stop_level_v
alterparam stop_level = $&stop_level_v
reset
tran 2n 10u 0 10n
meas tran stop_vdd_end_v find v(vdd_su) at=10u
meas tran stop_under_ok_v max v(ok_su) from=0 to=10u

* rising crossings of mid-dvdd on vdd_ok, none for no pulse (gt, because >
* redirects output in ngspice's control language)
let stop_half   = v(dvdd)[0] / 2
let stop_high   = v(ok_su) gt stop_half
let stop_last   = length(stop_high) - 1
let stop_before = stop_last - 1
let stop_later  = stop_high[1,$&stop_last]
let stop_early  = stop_high[0,$&stop_before]
let stop_under_pulses = mean(stop_later gt stop_early) * length(stop_later)
print stop_under_pulses
.endc

.end
