* ---------------------------------------------------------------------------
* out_cap.sp   output bank and its soft-start share, large-capacitor variant
* ---------------------------------------------------------------------------
* The bank and the extra Cc are one array of 37 cap_cmim units of 91 um
* (12.44 pF), 36 on vss and one to comp.

.subckt out_cap vdd vss vout comp vref_ss iramp ramp bias_en amp_en_b pass_en_b

* ---------------------------------------------------------------------------
* Compensation and bank
* ---------------------------------------------------------------------------
xcc1    vout     comp      cap_cmim w=91u l=91u                        $ 19.8 pF of Cc with the pass stage's 7.4 pF
xco1   vout     vss       cap_cmim w=91u l=91u
xco2   vout     vss       cap_cmim w=91u l=91u
xco3   vout     vss       cap_cmim w=91u l=91u
xco4   vout     vss       cap_cmim w=91u l=91u
xco5   vout     vss       cap_cmim w=91u l=91u
xco6   vout     vss       cap_cmim w=91u l=91u
xco7   vout     vss       cap_cmim w=91u l=91u
xco8   vout     vss       cap_cmim w=91u l=91u
xco9   vout     vss       cap_cmim w=91u l=91u
xco10  vout     vss       cap_cmim w=91u l=91u
xco11  vout     vss       cap_cmim w=91u l=91u
xco12  vout     vss       cap_cmim w=91u l=91u
xco13  vout     vss       cap_cmim w=91u l=91u
xco14  vout     vss       cap_cmim w=91u l=91u
xco15  vout     vss       cap_cmim w=91u l=91u
xco16  vout     vss       cap_cmim w=91u l=91u
xco17  vout     vss       cap_cmim w=91u l=91u
xco18  vout     vss       cap_cmim w=91u l=91u
xco19  vout     vss       cap_cmim w=91u l=91u
xco20  vout     vss       cap_cmim w=91u l=91u
xco21  vout     vss       cap_cmim w=91u l=91u
xco22  vout     vss       cap_cmim w=91u l=91u
xco23  vout     vss       cap_cmim w=91u l=91u
xco24  vout     vss       cap_cmim w=91u l=91u
xco25  vout     vss       cap_cmim w=91u l=91u
xco26  vout     vss       cap_cmim w=91u l=91u
xco27  vout     vss       cap_cmim w=91u l=91u
xco28  vout     vss       cap_cmim w=91u l=91u
xco29  vout     vss       cap_cmim w=91u l=91u
xco30  vout     vss       cap_cmim w=91u l=91u
xco31  vout     vss       cap_cmim w=91u l=91u
xco32  vout     vss       cap_cmim w=91u l=91u
xco33  vout     vss       cap_cmim w=91u l=91u
xco34  vout     vss       cap_cmim w=91u l=91u
xco35  vout     vss       cap_cmim w=91u l=91u
xco36  vout     vss       cap_cmim w=91u l=91u

* ---------------------------------------------------------------------------
* Soft-start share
* ---------------------------------------------------------------------------
* Two more ramp units slow the ramp as much as Cc grows, and the soft start's
* Cc copy is left as drawn. The copies below take their gate from iramp,
* which is pbias itself while the ramp runs (through the soft start's feed
* switch).
xramp1  vref_ss  vss       cap_cmim w=25u l=25u                        $ as the soft start's xcap, 2.7 times its ramp capacitance
xramp2  vref_ss  vss       cap_cmim w=25u l=25u

* Cout share, 200 units of the soft start's 3 uA, 310 with its own copy
* (0.9 of the bank, vout and load capacitance over the ramp capacitance)
xfill    fill    iramp     vdd   vdd  sg13_hv_pmos w=400u l=1u ng=40
xfill_sw vout    ramp      fill  vss  sg13_hv_nmos w=20u l=0.45u ng=2   $ switch only, vout stays 1.8 V under its gate
xfill_off fill   ramp      vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1   $ switch only

* The soft start's Cc copy leaves 5 units more than the cancellation of the
* 19.8 pF needs, which ran vout 40 to 65 mV past the ramp's end, and with no
* load the bank drains that through the divider alone in about 2 us. xtrim
* returns those 5 units into comp.
xtrim    trim    iramp     vdd   vdd  sg13_hv_pmos w=10u l=1u ng=5
xtrim_sw comp    ramp      trim  vss  sg13_hv_nmos w=2u l=0.45u ng=1    $ switch only
xtrim_off trim   ramp      vdd   vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1   $ switch only

* iramp is held at vdd with pbias until bias_en. Left at vss, it took pbias
* 0.4 V under its level by charge sharing when the feed switch closed.
xpark    iramp   bias_en   vdd   vdd  sg13_hv_pmos w=1u l=0.4u ng=1     $ switch only

* ---------------------------------------------------------------------------
* Power-down holds
* ---------------------------------------------------------------------------
xhold_c  comp    amp_en_b  vss   vss  sg13_hv_nmos w=16u l=0.5u ng=4    $ twice the amplifier's hold, for 1.7 times its Cc
xdis     vout    pass_en_b vss   vss  sg13_hv_nmos w=16u l=0.5u ng=4    $ 8 times the pass stage's discharge, 0.25 us to 12 mV at ss_3v0_m40 (2.1 us without)

* wire loads
xw1 comp  vss cparasitic c=20f
xw2 fill  vss cparasitic c=10f
xw3 trim  vss cparasitic c=3f
xw4 iramp vss cparasitic c=10f

.ends out_cap
