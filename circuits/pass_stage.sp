* ---------------------------------------------------------------------------
* pass_stage.sp   pass device, divider and loop capacitors
* ---------------------------------------------------------------------------
* Cc runs from vout into the amplifier's folding node (comp), not to the
* gate, so the gate carries no capacitor to vout and follows vdd.

.subckt pass_stage vdd vss gate comp fb vout pass_en pass_en_b vref_ss ibst

* pass device
xpass   vout    gate     vdd  vdd  sg13_hv_pmos w=100u l=0.5u ng=10 $ 5 mA at Vsg 2.1 V ss, 3.0 V, 85 C; 22 uA at Vsg 0.52 V ff-hot

* release switches
xpull   gate    pass_en  vdd  vdd  sg13_hv_pmos w=4u l=0.5u ng=1    $ holds the gate against the amplifier's 30 uA
xdis    vout    pass_en_b vss vss  sg13_hv_nmos w=2u l=0.5u ng=1    $ empties 60 pF within a few us

* divider, 60 kOhm, fb = vout / 2
xrt1    vout    rt       vss       rppd w=1u l=57u                  $ 1 um wide for 0.35% 3-sigma ratio
xrt2    rt      fb       vss       rppd w=1u l=57u
xrb1    fb      rb       vss       rppd w=1u l=57u
xrb2    rb      vss      vss       rppd w=1u l=57u

* gate damping, 8.4 kOhm + 1.25 pF to vdd
xrd     gate    damp     vss       rppd w=1u l=32u                  $ 8.4 kOhm, resistive near the 20-40 MHz pole pair of the Cc loop
xcd     damp    vdd      cap_cmim w=29u l=29u                      $ 1.25 pF; open at DC, keeps the gate following vdd

* compensation and output capacitance
xcc     vout    comp     cap_cmim w=70u l=70u                      $ 7.5 pF
xco1    vout    vss      cap_cmim w=91u l=91u                      $ 4 x 12.5 pF = 50 pF
xco2    vout    vss      cap_cmim w=91u l=91u
xco3    vout    vss      cap_cmim w=91u l=91u
xco4    vout    vss      cap_cmim w=91u l=91u

* load-edge boost
* The amplifier's mirror moves the gate at about 9 mV/ns, and a 5 mA edge in 100 ns
* needs about 0.9 V of gate swing. A small second pair compares fbx, a copy
* of fb that vout drives through xcfx, with vref_ss and, once it is more
* than a few mV off, mirrors the excess of one side into the gate. Each side
* feeds a sink of 9/16 of the tail, so that at rest both output mirrors
* carry no current and the loop's DC error and gain are untouched. The dead
* zone is only 1/8 of the side current wide, so the tail, its copy and the
* sinks are 8 um long: at L = 2 um the mismatch of these mirrors alone
* closed it, and the loop limit-cycled at no load. fbx leads fb on the soft
* start's ramp, so the pull-up resists the ramp and costs about 0.25 us of
* wake at slow MOS, -40 C.
xbr     ibst    ibst     vdd  vdd  sg13_hv_pmos w=4u l=8u ng=1      $ 1 uA from ref_beta, L=8u for matching
xben    ten     pass_en_b vdd vdd  sg13_hv_pmos w=2u l=0.4u ng=1    $ switch only, the boost is off with the pass device
xbt     tail    ibst     ten  vdd  sg13_hv_pmos w=8u l=8u ng=2      $ 2 uA tail, two units of xbr
xbn     nr      ibst     ten  vdd  sg13_hv_pmos w=4u l=8u ng=1      $ 1 uA into xnr
xnr     nr      nr       vss  vss  sg13_hv_nmos w=8u l=8u ng=8      $ eight 1 um units, long for ratio at low Vds and under mismatch
xm1     na      fbx      tail vdd  sg13_hv_pmos w=8u l=2u ng=1      $ weak inversion at 1 uA, 16 um2 for a small offset
xm2     nb      vref_ss  tail vdd  sg13_hv_pmos w=8u l=2u ng=1      $ matches xm1
xsa     na      nr       vss  vss  sg13_hv_nmos w=9u l=8u ng=9      $ nine units, holds na low until xm1 carries 1.125 uA
xsb     nb      nr       vss  vss  sg13_hv_nmos w=9u l=8u ng=9      $ matches xsa
xrfx    fbx     fb       vss       rhigh w=0.5u l=77u               $ about 230 kOhm, keeps fbx at fb at DC
xcfx    vout    fbx      cap_cmim w=18.3u l=18.3u                  $ 0.5 pF, passes vout steps faster than about 120 ns

* load rise: pull the gate down
xna     na      na       vss  vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ smallest diode keeps na fast
xnbig   gate    na       vss  vss  sg13_hv_nmos w=8u l=0.45u ng=1   $ 27 times xna

* load release: pull the gate up
xnb     nb      nb       vss  vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ as xna
xnb2    nd      nb       vss  vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 $ 5 times xnb
xpd     nd      nd       vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1  $ smallest diode keeps nd fast
xpbig   gate    nd       vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u ng=1  $ 5 times xpd, 25 times in all

* boost holds while pass_en is low
* ten and ibst are held too, because with the 8 um mirrors off they are
* set by leakage alone and the power-down operating point does not converge.
xha     na      pass_en_b vss vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ switch only
xhb     nb      pass_en_b vss vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ switch only
xhd     nd      pass_en   vdd vdd  sg13_hv_pmos w=0.3u l=0.4u ng=1  $ switch only
xhten   ten     pass_en_b vss vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 $ switch only
xhib    ibst    pass_en   vdd vdd  sg13_hv_pmos w=0.3u l=0.4u ng=1  $ takes ref_beta's 1 uA until release

* wire loads
xw1 gate vss cparasitic c=15f
xw2 comp vss cparasitic c=20f
xw3 fb   vss cparasitic c=5f
xw4 rt   vss cparasitic c=3f
xw5 rb   vss cparasitic c=3f
xw6 damp vss cparasitic c=3f
xw7 na   vss cparasitic c=3f
xw8 nb   vss cparasitic c=2f
xw9 nd   vss cparasitic c=2f
xw10 fbx vss cparasitic c=3f

.ends pass_stage
