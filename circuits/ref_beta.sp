* ---------------------------------------------------------------------------
* ref_beta.sp   beta-multiplier current reference, 10 uA
* ---------------------------------------------------------------------------

.subckt ref_beta vdd vss bias_en bias_en_b iref ibst iramp

* beta multiplier, K = 4
xdiode_n   vbn   vbn        vss   vss  sg13_hv_nmos w=16u  l=5u   ng=5   $ gm/Id 9 at 5 uA, L=5u trades matching against start-up
xbeta_n    vbp   vbn        vres  vss  sg13_hv_nmos w=64u  l=5u   ng=20  $ four units of xdiode_n
xres       vres  vss        vss   rppd w=1u l=73.5u b=0                  $ 19.1 kOhm sets 5 uA a branch at tt
xmirror_p  vbn   vbp        vdd   vdd  sg13_hv_pmos w=40u  l=5u   ng=5   $ gm/Id 9, 200 um2 holds its share of iref sigma near 1%
xdiode_p   vbp   vbp        vdd   vdd  sg13_hv_pmos w=40u  l=5u   ng=5   $ matches xmirror_p

* output sinks
xout       iref  vbn        vss   vss  sg13_hv_nmos w=32u  l=5u   ng=10  $ two units of xdiode_n, 1.5 %/V
xout2      ibst  vbn        vss   vss  sg13_hv_nmos w=3.2u l=5u   ng=1   $ one finger of xdiode_n, 1 uA for the load-edge boost
xout3      iramp vbn        vss   vss  sg13_hv_nmos w=9.6u l=5u   ng=3   $ three fingers, 3 uA for the soft start's ramp

* start-up
* arm is pulled low in power-down and holds there until the loop's own
* current charges it, so the kick stops once the loop runs and then carries
* no current at all. xhold keeps arm near vss when vdd ramps with bias_en
* already high, because arm then gets no reset and the capacitance of xsense
* and xkick would carry it up with vdd.
xkick_en   kick  bias_en_b  vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1   $ switch only
xkick      vbn   arm        kick  vdd  sg13_hv_pmos w=0.5u l=2u   ng=1   $ long, kick peaks near 20 uA
xsense     arm   vbp        vdd   vdd  sg13_hv_pmos w=8u   l=0.5u ng=1   $ short, ends the kick before vbn overshoots far
xarm       arm   bias_en_b  vss   vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ switch only
xhold      arm   vss        cap_cmim w=7u l=7u                           $ 74 fF, holds arm low against the junctions

* power-down clamps
xoff_p     vbp   bias_en    vdd   vdd  sg13_hv_pmos w=1u   l=0.4u ng=1   $ switch only
xoff_n     vbn   bias_en_b  vss   vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ switch only

* wire loads
xw_vbn     vbn   vss  cparasitic c=11f
xw_vbp     vbp   vss  cparasitic c=11f
xw_vres    vres  vss  cparasitic c=3f
xw_arm     arm   vss  cparasitic c=2f
xw_kick    kick  vss  cparasitic c=1f
xw_iref    iref  vss  cparasitic c=3f
xw_ibst    ibst  vss  cparasitic c=3f
xw_iramp   iramp vss  cparasitic c=3f

.ends ref_beta
