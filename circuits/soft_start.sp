* ---------------------------------------------------------------------------
* soft_start.sp   reference ramp at pass release
* ---------------------------------------------------------------------------
* vref_ss is charged by a constant current from ref_beta, so it rises as a
* ramp that ends on vref instead of an exponential that only approaches it.
* Copies of the ramp current carry the ramp's share of Cc (into comp) and of
* Cout (into vout), so the loop tracks the ramp without slewing and the gate
* hardly moves when the ramp stops.

.subckt soft_start vdd vss vref iramp comp vout bias_en bias_en_b pass_en pass_en_b vref_ss ramp

* ---------------------------------------------------------------------------
* Ramp bias
* ---------------------------------------------------------------------------
* pbias runs from bias_en, so it has settled before release.
xdiode   pbias    pbias    vdd   vdd  sg13_hv_pmos w=2u l=1u ng=1     $ 3 uA from ref_beta, unit for every copy below
xfeed    pbias    charge_b iramp vdd  sg13_hv_pmos w=2u l=0.4u ng=1   $ switch only
xpark    pbias    charge   vdd   vdd  sg13_hv_pmos w=1u l=0.4u ng=1   $ switch only

* ---------------------------------------------------------------------------
* Ramp and its copies
* ---------------------------------------------------------------------------
* copy, fill and the comparator's tail are held while their sources are off,
* because a node left between off devices stopped the operating point of the
* benches that hold every enable high.
xclamp   vref_ss  pass_en_b vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1   $ holds vref_ss at vss until release
xcharge  vref_ss  pbias    vdd   vdd  sg13_hv_pmos w=2u l=1u ng=1     $ one unit, 3 uA
xcap     vref_ss  vss      cap_cmim w=25u l=25u                       $ 0.94 pF, 0.6 V in 87 to 186 ns over corners

* Cc share: comp takes Cc dvout/dt = 2 Cc/Cramp times the ramp current. 18
* units, not the 14 of the capacitor ratio, because the amplifier's input
* and the comparator add about 0.2 pF to vref_ss. Before release only an
* eighth of the copy runs, which sets the gate preset in pass_stage.
xcopy    copy     pbias    vdd   vdd  sg13_hv_pmos w=2u l=1u ng=1     $ one unit
xcopy_sw ncan     ramp_b   copy  vdd  sg13_hv_pmos w=2u l=0.4u ng=1   $ switch only
xcopy_off copy    ramp     vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1 $ switch only
xcopy_hold ncan   pbias    vdd   vdd  sg13_hv_pmos w=0.5u l=2u ng=1   $ an eighth of a unit
xcan_d   ncan     ncan     vss   vss  sg13_hv_nmos w=2u l=1u ng=1
xcancel  comp     ncan     vss   vss  sg13_hv_nmos w=36u l=1u ng=18   $ 18 units, 0.3 V at comp keeps it saturated
xcan_off ncan     charge_b vss   vss  sg13_hv_nmos w=2u l=0.45u ng=1  $ switch only

* Cout share: 2 (Cout + Cload)/Cramp, about 110 units for 60 pF
xfill    fill     pbias    vdd   vdd  sg13_hv_pmos w=220u l=1u ng=22  $ 110 units in 22 fingers
xfill_sw vout     ramp_b   fill  vdd  sg13_hv_pmos w=20u l=0.4u ng=2  $ switch only, 0.33 mA
xfill_off fill    ramp     vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1 $ switch only

* ---------------------------------------------------------------------------
* End of the ramp
* ---------------------------------------------------------------------------
* The reference side is 1.5 times wider, so the comparator trips 10 to 12 mV
* under vref and its delay carries vref_ss the rest of the way.
xtail    tail     pbias    vdd   vdd  sg13_hv_pmos w=4u l=1u ng=2     $ two units, 6 uA for a trip within about 5 ns
xin_ss   cmp_d    vref_ss  tail  tail sg13_hv_pmos w=2u l=1u ng=1
xin_ref  trip     vref     tail  tail sg13_hv_pmos w=3u l=1u ng=1     $ 1.5 times xin_ss
xcmp_d   cmp_d    cmp_d    vss   vss  sg13_hv_nmos w=1u l=2u ng=1
xcmp_m   trip     cmp_d    vss   vss  sg13_hv_nmos w=1u l=2u ng=1
xtrip_off trip    ramp_b   vss   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 $ switch only
xtail_off tail    charge_b vss   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 $ switch only

* done latch, cleared while pass_en is low
xl1_p    done_b   done     vdd   vdd  sg13_hv_pmos w=0.5u l=2u ng=1   $ long, xset overrides it
xl1_n    done_b   done     vss   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xl2_p    done     done_b   vdd   vdd  sg13_hv_pmos w=0.5u l=2u ng=1   $ long, xclear overrides it
xl2_n    done     done_b   vss   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xset     done_b   trip     vss   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xclear   done     pass_en_b vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1

* charge = bias_en and not done
xcg_p1   charge_m bias_en_b vdd  vdd  sg13_hv_pmos w=1u l=0.4u ng=1
xcg_p2   charge   done     charge_m vdd sg13_hv_pmos w=1u l=0.4u ng=1
xcg_n1   charge   bias_en_b vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xcg_n2   charge   done     vss   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xcgi_p   charge_b charge   vdd   vdd  sg13_hv_pmos w=1u l=0.4u ng=1
xcgi_n   charge_b charge   vss   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1

* ramp = pass_en and not done
xrp_p1   ramp_m   pass_en_b vdd  vdd  sg13_hv_pmos w=1u l=0.4u ng=1
xrp_p2   ramp     done     ramp_m vdd sg13_hv_pmos w=1u l=0.4u ng=1
xrp_n1   ramp     pass_en_b vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xrp_n2   ramp     done     vss   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xrpi_p   ramp_b   ramp     vdd   vdd  sg13_hv_pmos w=1u l=0.4u ng=1
xrpi_n   ramp_b   ramp     vss   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1

* landing on vref, exact at DC
xland    vref     done     land  vss  sg13_hv_nmos w=2u l=0.45u ng=1  $ switch only
xres     land     vref_ss  vss        rppd w=0.5u l=10u               $ 5.2 kOhm, 6 ns with xcap

* wire loads
xw1 vref_ss vss cparasitic c=5f
xw2 pbias   vss cparasitic c=5f
xw3 ncan    vss cparasitic c=3f
xw4 trip    vss cparasitic c=2f
xw5 fill    vss cparasitic c=5f

.ends soft_start
