* ---------------------------------------------------------------------------
* ref_beta.sp   beta-multiplier current reference, 10 uA
* ---------------------------------------------------------------------------

.subckt ref_beta vdd vss bias_en bias_en_b iref ibst

* beta multiplier, K = 4
xdiode_n   vbn   vbn        vss   vss  sg13_hv_nmos w=25u  l=4u   ng=5   $ gm/Id 9 at 10 uA, L as the output copy
xbeta_n    vbp   vbn        vres  vss  sg13_hv_nmos w=100u l=4u   ng=20  $ four units of xdiode_n
xres       vres  vss        vss   rppd w=1u l=37u b=0                    $ 9.6 kOhm sets 10 uA at tt
xmirror_p  vbn   vbp        vdd   vdd  sg13_hv_pmos w=32u  l=2u   ng=4   $ gm/Id 9, 64 um2 keeps the mirror under 0.5% sigma
xdiode_p   vbp   vbp        vdd   vdd  sg13_hv_pmos w=32u  l=2u   ng=4   $ matches xmirror_p

* output sinks
xout       iref  vbn        vss   vss  sg13_hv_nmos w=25u  l=4u   ng=5   $ copy of xdiode_n, L=4u for 1.8 %/V
xout2      ibst  vbn        vss   vss  sg13_hv_nmos w=2.5u l=4u   ng=1   $ 1 uA for the pass stage's load-edge boost

* start-up
* arm is pulled low in power-down and holds there until the loop's own
* current charges it, so the kick stops once the loop runs and then carries
* no current at all. xhold keeps arm near vss when vdd ramps with bias_en
* already high, because arm then gets no reset and the capacitance of xsense
* and xkick would carry it up with vdd.
xkick_en   kick  bias_en_b  vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1   $ switch only
xkick      vbn   arm        kick  vdd  sg13_hv_pmos w=0.5u l=2u   ng=1   $ long, kick peaks near 20 uA
xsense     arm   vbp        vdd   vdd  sg13_hv_pmos w=8u   l=2u   ng=1   $ quarter copy, lifts arm within 150 ns
xarm       arm   bias_en_b  vss   vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ switch only
xhold      arm   vss        cap_cmim w=7u l=7u                           $ 74 fF, holds arm low against the junctions

* power-down clamps
xoff_p     vbp   bias_en    vdd   vdd  sg13_hv_pmos w=1u   l=0.4u ng=1   $ switch only
xoff_n     vbn   bias_en_b  vss   vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ switch only

* wire loads
xw_vbn     vbn   vss  cparasitic c=8f
xw_vbp     vbp   vss  cparasitic c=8f
xw_vres    vres  vss  cparasitic c=3f
xw_arm     arm   vss  cparasitic c=2f
xw_kick    kick  vss  cparasitic c=1f
xw_iref    iref  vss  cparasitic c=3f
xw_ibst    ibst  vss  cparasitic c=3f

.ends ref_beta
