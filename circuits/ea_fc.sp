* ---------------------------------------------------------------------------
* ea_fc.sp   PMOS-input folded-cascode error amplifier
* ---------------------------------------------------------------------------
* The output branch is the one folded from the vref input, and comp is its
* folding node. The loop's Cc returns through the output nMOS cascode, so that
* device carries 20 uA for gm near 200 uS.

.subckt ea_fc vdd vss amp_en_b vbp_tail vbp_cas vbn_cas vbn_sink inp inn out comp

* tail, 2 x 10 uA
xtail1  tail     vbp_tail vdd   vdd  sg13_hv_pmos w=18u l=1u ng=2    $ gm/Id 9, L=1 ample for tail impedance
xtail2  tail     vbp_tail vdd   vdd  sg13_hv_pmos w=18u l=1u ng=2    $ unit repeated for 1:2 with the bias input

* input pair
xin_p   comp     inp      tail  tail sg13_hv_pmos w=40u l=1u ng=4    $ gm/Id 12 at 10 uA, 40 um2 for 3 mV 3-sigma
xin_n   fold_l   inn      tail  tail sg13_hv_pmos w=40u l=1u ng=4    $ bulk on source keeps Vsg low for fold headroom

* folding sinks, 10 uA units
xsink_l1 fold_l  vbn_sink vss   vss  sg13_hv_nmos w=22u l=4u ng=4    $ gm/Id 9; L=4 and 88 um2 a unit, DR2 offset
xsink_l2 fold_l  vbn_sink vss   vss  sg13_hv_nmos w=22u l=4u ng=4
xsink_r1 comp    vbn_sink vss   vss  sg13_hv_nmos w=22u l=4u ng=4    $ output side 30 uA: 10 pair + 20 branch
xsink_r2 comp    vbn_sink vss   vss  sg13_hv_nmos w=22u l=4u ng=4
xsink_r3 comp    vbn_sink vss   vss  sg13_hv_nmos w=22u l=4u ng=4

* nMOS cascodes
xcas_l  shield_l vbn_cas  fold_l vss sg13_hv_nmos w=6.5u l=1u ng=1   $ gm/Id 10, 10 uA
xcas_r1 shield_r vbn_cas  comp   vss sg13_hv_nmos w=6.5u l=1u ng=1   $ 20 uA sets gm_c for the Cc pole pair
xcas_r2 shield_r vbn_cas  comp   vss sg13_hv_nmos w=6.5u l=1u ng=1

* drain shields
* With the gate 0.5 V below vdd at no load, a lone cascode would see 2.6 V
* and its avalanche current would cut the output resistance fivefold. The
* shield, gated from vbp_cas, takes most of that drop and sits in triode
* when the gate is low at full load.
xshd_l  diode    vbp_cas  shield_l vss sg13_hv_nmos w=20u l=0.5u ng=2  $ diode side kept equal to the output side
xshd_r1 out      vbp_cas  shield_r vss sg13_hv_nmos w=20u l=0.5u ng=2  $ 3 mV in triode at 5 mA, ss, 3.0 V, 85 C
xshd_r2 out      vbp_cas  shield_r vss sg13_hv_nmos w=20u l=0.5u ng=2

* top mirror 1:2, low-voltage cascode
xmir_l  mid_l    diode    vdd   vdd  sg13_hv_pmos w=40u l=1u ng=4    $ gm/Id 12, low Vdsat for the gate near vdd at ff no load
xmir_r1 mid_r    diode    vdd   vdd  sg13_hv_pmos w=40u l=1u ng=4
xmir_r2 mid_r    diode    vdd   vdd  sg13_hv_pmos w=40u l=1u ng=4
xpc_l   diode    vbp_cas  mid_l vdd  sg13_hv_pmos w=80u l=1u ng=8    $ gm/Id 15: low Vdsat, the gate sits 0.52 V below vdd at ff no load
xpc_r1  out      vbp_cas  mid_r vdd  sg13_hv_pmos w=80u l=1u ng=8
xpc_r2  out      vbp_cas  mid_r vdd  sg13_hv_pmos w=80u l=1u ng=8

* power-down holds
* The vout discharge pulls comp down through Cc within tens of ns while the
* sinks are parked, and fold_l follows through the pair. Both are held at vss
* so that no n+ junction forward-biases into the substrate.
xhold_c comp     amp_en_b vss   vss  sg13_hv_nmos w=8u l=0.5u ng=2   $ 0.45 mA of Cc current at under 0.2 V
xhold_f fold_l   amp_en_b vss   vss  sg13_hv_nmos w=2u l=0.5u ng=1

.ends ea_fc
