* ---------------------------------------------------------------------------
* vdd_good.sp   vdd window detector, ok high while vdd is in range
* ---------------------------------------------------------------------------
* The divider current, taken through xdiode, is the only bias, and xtail
* mirrors a small part of it into the comparator, so there is no zero-current
* state to start from. ok is set only by the reference side of the comparator
* pulling good up. Every node that a starved circuit leaves alone therefore
* reads "not ok", at 1.6 V and during a ramp from 0 V alike.

.subckt vdd_good vdd vss vref en en_b ok

* ---------------------------------------------------------------------------
* Switched supply and divider
* ---------------------------------------------------------------------------

xhead    vsw    en_b   vdd    vdd  sg13_hv_pmos w=4u    l=0.4u ng=1   $ 3 mV drop at 3 uA
xdiode   vtop   vtop   vsw    vsw  sg13_hv_pmos w=7u    l=1u   ng=14  $ 14 units, 2.2 uA at tt

* Held at vss while disabled, because a floating switched supply left the
* operating point of benches that start with vdd up to gmin stepping alone.
xsw_off  vsw    en_b   vss    vss  sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ switch only

xr_top   vtop   tap    vss         rppd w=0.5u l=1518u b=0            $ 780 kOhm, rising threshold 2.68 V at tt
xr_mid   tap    hys    vss         rppd w=0.5u l=669u  b=0            $ 344 kOhm
xr_hys   hys    vss    vss         rppd w=0.5u l=57.5u b=0            $ 30 kOhm, 125 mV of hysteresis
xhys     hys    good_n vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1  $ switch only, shorts xr_hys while ok is low

* tap coupling
* At enable only vtop moves, and xc_top sets tap just under the divider ratio
* of the rising threshold, so enabling at a low vdd gives no ok pulse. The
* start time follows the ratio of xc_top to the rest of tap's load closely
* (8% less xc_top took ss_3v0_m40 from 36 to 63 ns, 15% more let an enable
* 30 mV under the threshold pulse ok), so check both after any change on tap.
*
* The comparator answers about 75 ns after tap crosses vref. On a rising vdd
* xc_rise makes up for that delay. It is a gate capacitor, because a MIM
* capacitor there made the error follow the capacitor corner as well as the
* resistor corner.
*
* xc_lead acts on falls only. While ok is low xlead_off holds its plate on
* vdd, so a rising vdd does not lift tap. Once good is up xlead_on joins the
* plate to tap, and a falling vdd then pulls tap down ahead of the divider.
* xlead_on is two devices in series to keep the disabled leakage into tap
* near 1 pA. A fast xlead_off lifted the plate while xlead_on was still
* closing and kicked tap, so vdd_ok chattered for 4 ns at the falling
* threshold of a slow ramp.
xc_top   vtop   tap    cap_cmim w=8.4u  l=8.4u                        $ 106 fF
xc_gnd   tap    vss    cap_cmim w=6.58u l=6.58u                       $ 65 fF
xc_rise  vdd    tap    vdd  vdd  sg13_hv_pmos w=6.4u  l=4u   ng=1     $ gate capacitor, channel at vdd
xc_lead  vdd    lead   cap_cmim w=12.91u l=12.91u                     $ 250 fF
xlead_on  lead  good   lead_m vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ switch only, stacked
xlead_on2 lead_m good  tap    vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ against leakage while disabled
xlead_off lead  ok     vdd  vdd  sg13_hv_pmos w=0.3u  l=4u   ng=1     $ weak and slow, so xlead_on is open before the plate moves

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

xtail    tail   vtop   vsw    vsw  sg13_hv_pmos w=1.5u  l=1u   ng=3   $ three units of xdiode, 0.5 uA

* At enable en_b falls by vdd and pulls vtop down through xc_kick, so xtail
* starts the comparator with many times its bias. Without it the start at
* ss_3v0_m40 takes 115 ns. The bottom plate goes to en_b, because with the
* plates the other way round vdd_dip at tt_3v3_27 lost its operating point.
xc_kick  vtop   en_b   cap_cmim w=8u    l=8u                          $ 96 fF

xin_tap  ntap   tap    tail   tail sg13_hv_pmos w=8u    l=2u   ng=2   $ 16 um2 against offset, own well
xin_ref  nref   vref   tail   tail sg13_hv_pmos w=8u    l=2u   ng=2   $ as xin_tap
xd_tap   ntap   ntap   vss    vss  sg13_hv_nmos w=1u    l=4u   ng=2   $ two units, long against mismatch
xd_ref   nref   nref   vss    vss  sg13_hv_nmos w=1u    l=4u   ng=2   $ as xd_tap

* good: up by the reference side, down by the tap side
xfold    pd     nref   vss    vss  sg13_hv_nmos w=0.5u  l=4u   ng=1   $ one unit, half the reference side
xd_pd    pd     pd     vdd    vdd  sg13_hv_pmos w=0.5u  l=2u   ng=1   $ one unit
xup      good   pd     vdd    vdd  sg13_hv_pmos w=1u    l=2u   ng=2   $ two units, full reference current
xdown    good   ntap   vss    vss  sg13_hv_nmos w=1u    l=4u   ng=2   $ as xd_tap
xclamp   good   en_b   vss    vss  sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ switch only, starts good low
xpd_off  pd     en     vdd    vdd  sg13_hv_pmos w=0.5u  l=0.4u ng=1   $ switch only, starts pd at vdd, as after a long power-down

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------

xnand_pa good_n good   vdd    vdd  sg13_hv_pmos w=0.5u  l=0.4u ng=1   $ small, good swings on 0.5 uA
xnand_pb good_n en     vdd    vdd  sg13_hv_pmos w=0.5u  l=0.4u ng=1
xnand_na good_n good   nand_m vss  sg13_hv_nmos w=1u    l=0.45u ng=1  $ trips near 1.2 V, so good need not rise far at enable
xnand_nb nand_m en     vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1  $ as xnand_na
xinv_p   ok     good_n vdd    vdd  sg13_hv_pmos w=1u    l=0.4u ng=1
xinv_n   ok     good_n vss    vss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* wire loads
xw_vsw   vsw    vss  cparasitic c=3f
xw_vtop  vtop   vss  cparasitic c=3f
xw_tap   tap    vss  cparasitic c=2f
xw_lead  lead   vss  cparasitic c=2f
xw_tail  tail   vss  cparasitic c=5f
xw_ntap  ntap   vss  cparasitic c=1f
xw_nref  nref   vss  cparasitic c=1f
xw_pd    pd     vss  cparasitic c=1f
xw_good  good   vss  cparasitic c=2f
xw_goodn good_n vss  cparasitic c=1f

.ends vdd_good
