* ---------------------------------------------------------------------------
* pass_stage.sp   pass device, divider, loop capacitors, load-edge boost
* ---------------------------------------------------------------------------
* Cc runs from vout into the amplifier's folding node (comp), not to the
* gate, so the gate carries no capacitor to vout and follows vdd.

.subckt pass_stage vdd vss gate comp fb vout bias_en bias_en_b pass_en pass_en_b vref_ss ibst ramp

* pass device
xpass   vout    gate     vdd  vdd  sg13_hv_pmos w=100u l=0.5u ng=10 $ 5 mA at Vsg 2.1 V ss, 3.0 V, 85 C; 15 uA at Vsg 0.5 V ff-hot

* release switches
xpull   gate    bias_en  vdd  vdd  sg13_hv_pmos w=4u l=0.5u ng=1    $ power-down only, holds the gate against the amplifier
xdis    vout    pass_en_b vss vss  sg13_hv_nmos w=2u l=0.5u ng=1    $ empties 60 pF within a few us

* gate preset
* Between bias_en and pass_en an eighth of the soft start's Cc copy pulls
* comp, and so the gate, down through the amplifier's output cascode. The
* replica diode takes that pull, so the gate waits at conduction with the
* pass device carrying about twice the pull into xdis, and vout follows
* the ramp from its first nanoseconds. vout sits within 10 mV of vss at
* release.
xrep    rep     rep      vdd  vdd  sg13_hv_pmos w=50u l=0.5u ng=5   $ half the pass device
xrep_sw rep     pass_en  gate vdd  sg13_hv_pmos w=10u l=0.4u ng=1   $ switch only, the replica is off the gate after release
xrep_off rep    pass_en_b vdd vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1  $ switch only, holds the idle replica off

* divider, 80 kOhm, fb = vout / 2
xrt1    vout    rt       vss       rppd w=1u l=76u                  $ 1 um wide for 0.35% 3-sigma ratio
xrt2    rt      fb       vss       rppd w=1u l=76u                  $ 15 uA: the no-load pole pair keeps 60 deg at ff-hot
xrb1    fb      rb       vss       rppd w=1u l=76u
xrb2    rb      vss      vss       rppd w=1u l=76u

* A feed-forward capacitor across the top half keeps fb from lagging vout
* near the 40 MHz phase crossing, where the divider's 20 kOhm meets the
* amplifier's input.
xcff    vout    fb       cap_cmim w=8u l=8u                        $ 98 fF, 2.7 dB more gain margin at 5 mA, ff-cold

* gate damping, 8.4 kOhm + 1.25 pF to vdd
xrd     gate    damp     vss       rppd w=1u l=32u                  $ 8.4 kOhm, resistive near the 20-40 MHz pole pair of the Cc loop
xcd     damp    vdd      cap_cmim w=29u l=29u                      $ 1.25 pF; open at DC, keeps the gate following vdd

* compensation and output capacitance
xcc     vout    comp     cap_cmim w=70u l=70u                      $ 7.5 pF
xco1    vout    vss      cap_cmim w=91u l=91u                      $ 4 x 12.5 pF = 50 pF
xco2    vout    vss      cap_cmim w=91u l=91u
xco3    vout    vss      cap_cmim w=91u l=91u
xco4    vout    vss      cap_cmim w=91u l=91u

* ---------------------------------------------------------------------------
* Load-edge boost
* ---------------------------------------------------------------------------
* A small pair compares fb_copy, which vout drives through xcopy_cap and
* which follows fb at DC, with vref_ss. Each side feeds a sink of 9/16 of
* the tail, so at rest neither output mirror conducts and the loop's DC
* error is untouched. Past the dead zone the side's excess current is
* mirrored into the gate. The mirrors are drawn 13.5:1 down and 12.5:1 up,
* but their 0.3 um diodes are narrow and short, so at 0.3 uA in slow-cold
* the gains are nearer 23 and 37, with 30% and 36% sigma. Matched units
* large enough to hold a few percent would slow the diode nodes past the
* edge.
*
* The gain is half of the first cut's. The first 30 ns of a 100 ns edge
* are held by the amplifier alone, before the mirror inputs climb out of
* the dead zone, so a stronger boost does not lower the first peak. Once
* engaged it overshoots the gate, because each mirror input integrates the
* pair's excess current while its diode carries well under 1 uA. At slow
* MOS, -40 C the 27:1 gain rang at about 30 MHz between 1.18 and 1.29 V.

xbias_in     ibst      ibst      vdd          vdd  sg13_hv_pmos w=4u l=8u ng=1     $ 1 uA from ref_beta, L=8u for matching
xenable      supply    bias_en_b vdd          vdd  sg13_hv_pmos w=2u l=0.4u ng=1   $ switch only
xtail        tail      ibst      supply       vdd  sg13_hv_pmos w=8u l=8u ng=2     $ 2 uA tail, two units of xbias_in
xsink_bias   sink_ref  ibst      supply       vdd  sg13_hv_pmos w=4u l=8u ng=1     $ 1 uA into xsink_ref
xsink_ref    sink_ref  sink_ref  vss          vss  sg13_hv_nmos w=8u l=8u ng=8     $ eight 1 um units, long for ratio at low Vds and under mismatch
xpair_copy   down_in   fb_copy   tail         vdd  sg13_hv_pmos w=8u l=2u ng=1     $ weak inversion at 1 uA, 16 um2 for a small offset
xpair_ref    up_in     vref_ss   tail         vdd  sg13_hv_pmos w=8u l=2u ng=1     $ matches xpair_copy
xsink_down   down_in   sink_ref  vss          vss  sg13_hv_nmos w=9u l=8u ng=9     $ nine units, hold down_in low until the side carries 1.125 uA
xsink_up     up_in     sink_ref  vss          vss  sg13_hv_nmos w=9u l=8u ng=9     $ matches xsink_down
xcopy_bias   fb_copy   fb        vss               rppd w=0.5u l=442u              $ 230 kOhm, keeps fb_copy at fb at DC
* kicks at bias_en, so the boost's bias has settled before the ramp ends
xkick_bias   ibst      bias_en_b cap_cmim w=8u l=8u                              $ 96 fF, about 0.3 V on ibst's 0.26 pF
xkick_sink   sink_ref  bias_en   cap_cmim w=9u l=9u                              $ 122 fF, about 0.8 V on sink_ref's 0.45 pF
xcopy_hold   fb_copy   ramp      fb           vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ smallest switch, its charge lands on fb
xpark_copy   fb_copy   pass_en_b fb           vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 $ carries xcopy_cap's current while the discharge empties vout
xcopy_cap    vout      fb_copy   cap_cmim w=18.3u l=18.3u                          $ 0.5 pF, passes vout steps faster than about 120 ns

* load rise: pull the gate down
xdown_diode  down_in   down_in   vss          vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ smallest diode keeps down_in fast
xdown_out    gate      down_in   vss          vss  sg13_hv_nmos w=4u l=0.45u ng=1   $ drawn 13.5 times xdown_diode

* load release: pull the gate up
xup_diode    up_in     up_in     vss          vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ as xdown_diode
xup_copy     up_mirror up_in     vss          vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 $ 5 times xup_diode
xup_mirror   up_mirror up_mirror vdd          vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1  $ smallest diode keeps up_mirror fast
xup_out      gate      up_mirror vdd          vdd  sg13_hv_pmos w=1.25u l=0.4u ng=1 $ 2.5 times xup_mirror, drawn 12.5 times in all

* boost holds
* The mirror inputs are held until the ramp ends, so the boost never acts
* on the wake. Its bias starts with bias_en and is kicked, because on 1 uA
* alone sink_ref takes about 0.6 us to charge at slow-cold, and a tail that
* runs before its sinks turns both mirrors on. supply and ibst are held while
* bias_en is low, because with the 8 um mirrors off they are set by leakage
* alone and the power-down operating point does not converge.
xhold_down   down_in   pass_en_b vss          vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ switch only
xhold_up     up_in     pass_en_b vss          vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ switch only
xramp_down   down_in   ramp      vss          vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ switch only
xramp_up     up_in     ramp      vss          vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ switch only
xhold_mirror up_mirror pass_en   vdd          vdd  sg13_hv_pmos w=0.3u l=0.4u ng=1  $ switch only
xhold_supply supply    bias_en_b vss          vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ switch only
xhold_bias   ibst      bias_en   vdd          vdd  sg13_hv_pmos w=0.3u l=0.4u ng=1  $ switch only

* wire loads
xw1  gate      vss cparasitic c=15f
xw2  comp      vss cparasitic c=20f
xw3  fb        vss cparasitic c=5f
xw4  rt        vss cparasitic c=3f
xw5  rb        vss cparasitic c=3f
xw6  damp      vss cparasitic c=3f
xw7  down_in   vss cparasitic c=3f
xw8  up_in     vss cparasitic c=2f
xw9  up_mirror vss cparasitic c=2f
xw10 fb_copy   vss cparasitic c=3f

.ends pass_stage
