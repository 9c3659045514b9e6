* ---------------------------------------------------------------------------
* level_down.sp   vdd to dvdd level shifter, two inverters
* ---------------------------------------------------------------------------
* The input gates see up to 3.6 V, which the sg13_hv oxide takes.

.subckt level_down dvdd vss in out

xinv1_p  mid   in    dvdd  dvdd  sg13_hv_pmos w=2u l=0.4u  ng=1  $ 2x the nMOS, switches at 1.08 V slow-cold
xinv1_n  mid   in    vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1  $ minimum length
xinv2_p  out   mid   dvdd  dvdd  sg13_hv_pmos w=2u l=0.4u  ng=1  $ as xinv1_p
xinv2_n  out   mid   vss   vss   sg13_hv_nmos w=1u l=0.45u ng=1  $ as xinv1_n

* wire loads
xw_mid   mid   vss  cparasitic c=1f

.ends level_down
