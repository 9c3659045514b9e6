* ---------------------------------------------------------------------------
* vdd_good.sp   vdd window detector, ok high while vdd is in range
* ---------------------------------------------------------------------------
* The divider current, taken through xdiode, is the only bias, so there is no
* zero-current state to start from. ok is set only by the reference side of
* the comparator pulling good up. Every node that a starved circuit leaves
* alone therefore reads "not ok", at 1.6 V and during a ramp from 0 V alike.

.subckt vdd_good vdd vss vref en en_b ok

* ---------------------------------------------------------------------------
* Switched supply and divider
* ---------------------------------------------------------------------------

xhead    vsw    en_b   vdd    vdd  sg13_hv_pmos w=4u   l=0.4u ng=1   $ under 5 mV drop at 2 uA
xdiode   vtop   vtop   vsw    vsw  sg13_hv_pmos w=2.5u l=1u   ng=5   $ five units, 1 uA at tt

xr_top   vtop   tap    vss         rhigh w=0.5u l=600u b=0           $ 1.9 MOhm
xr_mid   tap    hys    vss         rhigh w=0.5u l=253u b=0           $ 0.82 MOhm
xr_hys   hys    vss    vss         rhigh w=0.5u l=22u  b=0           $ 130 mV of hysteresis
xhys     hys    good_n vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ switch only, shorts xr_hys while ok is low

* tap coupling
* At enable only vtop moves, and xc_top sets tap at the divider ratio of the
* rising threshold, so enabling at a low vdd gives no ok pulse. When vdd
* falls, xc_lead acts with xc_top and tap falls faster than the divider
* ratio, which makes up for the comparator delay. Keep the two in this ratio.
xc_top   vtop   tap    cap_cmim w=5u   l=5u                          $ 38 fF
xc_lead  vdd    tap    cap_cmim w=6.3u l=6.3u                        $ 60 fF

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

xtail    tail   vtop   vsw    vsw  sg13_hv_pmos w=1.5u l=1u   ng=3   $ three units of xdiode, 0.6 uA
xin_tap  ntap   tap    tail   tail sg13_hv_pmos w=4u   l=2u   ng=1   $ 8 um2 against offset, own well
xin_ref  nref   vref   tail   tail sg13_hv_pmos w=4u   l=2u   ng=1   $ as xin_tap
xd_tap   ntap   ntap   vss    vss  sg13_hv_nmos w=2u   l=2u   ng=4   $ four units
xd_ref   nref   nref   vss    vss  sg13_hv_nmos w=2u   l=2u   ng=4   $ four units

* good: up by the reference side, down by the tap side
xfold    pd     nref   vss    vss  sg13_hv_nmos w=0.5u l=2u   ng=1   $ one unit, a quarter of the reference side
xd_pd    pd     pd     vdd    vdd  sg13_hv_pmos w=0.5u l=1u   ng=1   $ one unit
xup      good   pd     vdd    vdd  sg13_hv_pmos w=2u   l=1u   ng=4   $ four units, full reference current
xdown    good   ntap   vss    vss  sg13_hv_nmos w=2u   l=2u   ng=4   $ as xd_tap
xclamp   good   en_b   vss    vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  $ switch only, starts good low
xpd_off  pd     en     vdd    vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1   $ switch only, starts pd at vdd, as after a long power-down

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------

xnand_pa good_n good   vdd    vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1   $ small, good swings on 0.6 uA
xnand_pb good_n en     vdd    vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1
xnand_na good_n good   nand_m vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ trips near 1.2 V, so good need not rise far at enable
xnand_nb nand_m en     vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ as xnand_na
xinv_p   ok     good_n vdd    vdd  sg13_hv_pmos w=1u   l=0.4u ng=1
xinv_n   ok     good_n vss    vss  sg13_hv_nmos w=0.5u l=0.45u ng=1

* wire loads
xw_vsw   vsw    vss  cparasitic c=3f
xw_vtop  vtop   vss  cparasitic c=3f
xw_tap   tap    vss  cparasitic c=2f
xw_tail  tail   vss  cparasitic c=5f
xw_ntap  ntap   vss  cparasitic c=1f
xw_nref  nref   vss  cparasitic c=1f
xw_pd    pd     vss  cparasitic c=1f
xw_good  good   vss  cparasitic c=2f
xw_goodn good_n vss  cparasitic c=1f

.ends vdd_good
