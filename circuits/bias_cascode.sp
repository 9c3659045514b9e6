* ---------------------------------------------------------------------------
* bias_cascode.sp   wide-swing cascode bias for the error amplifier
* ---------------------------------------------------------------------------
* Parked while amp_en is low: pMOS gates at vdd, nMOS gates at vss, and the
* reference input cut off, so no branch draws current.

.subckt bias_cascode vdd vss iref amp_en amp_en_b vbp_tail vbp_cas vbn_cas vbn_sink

* input diode, tail replica at 10 uA
xin     vbp_tail vbp_tail vdd   vdd  sg13_hv_pmos w=18u l=1u ng=2    $ same unit as the amplifier tail
xconn   vbp_tail amp_en_b iref  vdd  sg13_hv_pmos w=4u l=0.5u ng=1   $ series switch, 23 mV at 10 uA

* vbn_sink, 5 uA, cascoded replica of the folding sinks
xsrc_a  vbn_sink vbp_tail vdd   vdd  sg13_hv_pmos w=9u l=1u ng=1     $ half a tail unit
xrc_a   vbn_sink vbn_cas  rep_a vss  sg13_hv_nmos w=3.25u l=1u ng=1  $ half a cascode unit
xrs_a   rep_a    vbn_sink vss   vss  sg13_hv_nmos w=11u l=4u ng=2    $ half a sink unit, same density

* vbn_cas, 2.5 uA
xsrc_b  vbn_cas  vbp_tail vdd   vdd  sg13_hv_pmos w=4.5u l=1u ng=1   $ quarter tail unit
xdio_b  vbn_cas  vbn_cas  vss   vss  sg13_hv_nmos w=1u l=8u ng=1     $ weak diode: cascode Vgs plus about 0.35 V across the sinks

* vbp_cas, 2.5 uA
xsnk_c  vbp_cas  vbn_sink vss   vss  sg13_hv_nmos w=5.5u l=4u ng=1   $ quarter sink unit
xdio_c  vbp_cas  vbp_cas  rep_c vdd  sg13_hv_pmos w=20u l=1u ng=2     $ cascode replica, 2.5 uA
xrm_c   rep_c    vbp_cas  vdd   vdd  sg13_hv_pmos w=1.5u l=1u ng=1   $ narrow mirror replica: mirror Vsd 0.15 to 0.25 V over corners

* parking switches
xpark1  vbp_tail amp_en   vdd   vdd  sg13_hv_pmos w=1u l=0.5u ng=1
xpark2  vbp_cas  amp_en   vdd   vdd  sg13_hv_pmos w=1u l=0.5u ng=1
xpark3  vbn_sink amp_en_b vss   vss  sg13_hv_nmos w=1u l=0.5u ng=1
xpark4  vbn_cas  amp_en_b vss   vss  sg13_hv_nmos w=1u l=0.5u ng=1

.ends bias_cascode
