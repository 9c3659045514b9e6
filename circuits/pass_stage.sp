* ---------------------------------------------------------------------------
* pass_stage.sp   pass device, divider and loop capacitors
* ---------------------------------------------------------------------------
* Cc runs from vout into the amplifier's folding node (comp), not to the
* gate, so the gate carries no capacitor to vout and follows vdd.

.subckt pass_stage vdd vss gate comp fb vout pass_en pass_en_b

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

* wire loads
xw1 gate vss cparasitic c=15f
xw2 comp vss cparasitic c=20f
xw3 fb   vss cparasitic c=5f
xw4 rt   vss cparasitic c=3f
xw5 rb   vss cparasitic c=3f
xw6 damp vss cparasitic c=3f

.ends pass_stage
