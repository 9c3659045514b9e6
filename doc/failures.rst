==========================================================================
2 Design failures
==========================================================================

Each note gives what failed, its cause and the fix. The figures of notes 1
to 10 are from the schematic. Notes 11 and 12 came after ea_core was
drawn, and their runs simulate the extracted core with the other blocks
from their schematics. A failing figure comes from ``signoff sim`` of the
bench named in the note, or, where the note says so, from a hand ngspice run of
the block in a scratch deck that was not kept. A fixed figure comes from
``signoff run signoff/regulator.toml``, or from ``make corners`` where it
names a corner outside the locked three.

1. **Loop resonance at 1 and 5 mA.** In hand runs at tt_3v3_27 with an ideal
   10 uA bias, the first cut had 96 degrees at no load but its loop gain
   rose back through 0 dB near 40 MHz at 1 and 5 mA, with the phase past
   -180 degrees. Above gm_c / Cc the comp node follows vout, so the output
   cascode, the gate capacitance, the pass device and Cout form two
   integrators in a ring with almost no loss, and gm_pass raises the pole
   pair's Q with load. A plain 2 pF on the gate damped 5 mA but cut no-load
   phase margin to 56 degrees. A series 10 kOhm and 1 pF from the gate to
   vdd is resistive at the pair's frequency and open at DC: 67 degrees and
   12.7 dB at worst over corners and loads.

2. **Pass device rule.** The sizing rule asked for a current ratio of 230 between 5
   mA at 1.8 V source-gate (ss, -40 C) and 22 uA at 0.6 V (ff, 85 C). ``make
   gmid`` gives 63 at L = 0.5 um and 111 at L = 2 um, so no width meets
   both. The pass device is 80/0.5 um. It needs 2.1 V at 5 mA, slow-cold
   (gate at 0.9 V, inside the amplifier's swing) and leaves the gate 0.53 V
   below vdd at no load, fast-hot.

3. **Amplifier gain at fast-hot, no load.** With the gate 0.53 V below vdd
   the gain was 51.5 dB. The vbp_cas diode tracked the mirror poorly and
   left it 0.38 V at ff, so the output cascode had 0.16 V. The folding sinks
   also sat at 0.23 V, near the edge of saturation, at every corner. vbp_cas
   now comes from a cascode replica over a narrow mirror replica, the mirror
   runs at gm/Id 12, its cascode at 13, and the sinks at 0.33 to 0.49 V:
   62.4 dB at ff_3v6_85. The margin stays small because two pMOS must share
   0.53 V.

4. **Overshoot at pass release.** vout reached 3.2 V at ff_3v6_85 and 2.1 V
   at tt_3v3_27 in the wake bench. With fb at 0 V the input pair is fully
   unbalanced, the mirror's diode side carries nothing and the gate has no
   pull-up; once vout rises the Cc current turns the output cascode off and
   the gate stays low until vout is far past its target. The soft start
   block ramps the amplifier's reference input from release, so the loop
   tracks instead of slewing: no overshoot at any corner, wake 1.98 to 2.36
   us.

5. **Level shifter with dvdd at 0 V.** In hand runs, a keeper gated by out_b
   alone let the latch come up high with no load on out. A capacitor from
   out_b to vdd and one from out to vss now decide it as vdd ramps, and the
   keeper holds it.

6. **Reference start on a slow vdd ramp.** In the ref_start bench, with
   bias_en already high, the start-up node followed vdd and the current
   settled only after 9 us. A 74 fF capacitor holds it low: 6.4 us on a 10
   us ramp.

7. **Wake bench load.** An ideal 1 mA sink pulled vout to -0.9 V through the
   discharge switch before release and lengthened the wake. The bench load
   now needs 100 mV of headroom, like the front end it stands for.

8. **Amplifier gain at fast-hot, no load, again.** ea_ol gave 62.4 dB at
   ff_3v6_85 and 60.6 dB at fast MOS with wcs passives (3.6 V, 85 C, run
   from ``review/crossings.toml``). A hand AC run of the ea_ol deck at
   ff_3v6_85 put the output resistance at 6.7 MOhm at no load against
   52 MOhm at 5 mA, and the pMOS side carried only 8% of an injected
   current. The output nMOS cascode had 2.6 V across it, and its avalanche
   current (15 nA, rising steeply with Vds) loaded the output. Longer
   cascodes gained only 1 dB. A drain shield above each nMOS cascode, gated
   from vbp_cas, now takes most of that voltage: 82.4 dB at ff_3v6_85.

9. **Amplifier gain at slow MOS, 3.0 V, 85 C, 5 mA.** With the shields the
   gate sat at 0.69 V at 5 mA and the nMOS cascode had 0.24 V, so the gain
   was 62.4 dB (63.6 dB without the shields). A lower vbn_cas bought 3 dB
   there but pushed the folding sinks toward triode at other corners. The
   pass device went from 80 to 100 um, which lifts the 5 mA gate to 0.91 V:
   74.6 dB there, the lowest over the three corners and nine crossings. The
   wider device lowered the loop's gain margin at 5 mA to 10.3 dB, and the
   gate damping moved from 10 kOhm and 1 pF to 8.4 kOhm and 1.25 pF: 11.9 dB
   and 65.3 degrees at worst over the three corners.

10. **comp below ground at power-down.** In the ipd bench, the vout
    discharge pulled comp to -0.51 V at tt_3v3_27 and -0.59 V at
    ss_3v0_m40 through Cc while the sinks were parked, and fold_l followed
    to -0.46 V through the pair. Those n+ junctions then inject into the
    substrate next to the receiver at every power-down. Two nMOS holds
    driven by amp_en_b now clamp comp and fold_l to vss: -0.019 V and
    -0.030 V at worst over the three corners.

11. **vout peak at load release.** In the load_step bench before the fix
    (``signoff sim review/crossings.toml load_step``, twelve corners), a 5
    to 0 mA fall in 100 ns lifted vout to 1.335 V at tt_3v3_27 and 1.365 V
    at slow MOS, 3.0 V, 85 C, and the 0 to 5 mA rise pulled it to 1.060 V
    there. Only the mirror's 20 uA moved the gate, about 9 mV/ns into its
    2 pF, most of which is the damping capacitor. Three attempts were run
    as hand variants of the bench deck, which were not kept.

    a. A dead-zone pair on fb alone, whose sinks took 1.2 times half its
       tail, drove a 25:1 pull-up and a 27:1 pull-down on the gate. The
       peak fell to 1.30 to 1.31 V at tt_3v3_27, but the dip did not move
       (1.092 to 1.099 V). The pair's inner nodes had to climb 0.4 V from
       their parked level on sub-uA currents, so they engaged late.
    b. The pair's input moved to fbx, a copy of fb that vout drives
       through 0.25 pF and that follows fb at DC through 230 kOhm. Slow
       MOS, 3.0 V, 85 C then gave 1.313 V and 1.0791 V, a miss of 0.9 mV
       on the rise. A 4 uA tail did worse on both.
    c. With the sinks at 1.125 times half the tail (nine units against
       eight, L = 2 um) the inner nodes park closer to their threshold.
       The peak is 1.304 V at worst and the dip 1.085 V, both at slow or
       fast MOS, 3.0 V, 85 C, and the boost adds 3.7 uA to iq at
       tt_3v3_27 (115.6 uA). The 10 ns edges still reach 2.04 V and
       0.80 V, and the datasheet gives that limit.
    d. The review of the additions found slow MOS with wcs passives,
       3.0 V, 85 C outside the twelve corners, where attempt (c) gave
       1.3186 V and 1.0779 V, and found the limit cycle of note 13. The
       mirrors of the boost went to L = 8 um for note 13, and xcfx went
       to 0.5 pF, which doubles the time over which a vout step reaches
       the pair. That corner now gives 1.3181 V and 1.0856 V.

    The variants below were run by hand at that corner in copies of the
    bench deck, which were not kept. Each was measured against 1.3186 V
    and 1.0802 V, the figures of the L = 8 um mirrors with 0.25 pF.

    .. list-table::
       :header-rows: 1
       :widths: 50 25 25

       * - Variant
         - Peak on release
         - Dip on rise
       * - pull-down 54:1, pull-up 50:1
         - 1.332 V
         - 1.071 V
       * - pull-down 81:1, pull-up 80:1
         - 1.359 V
         - 1.058 V
       * - 4 uA tail, sinks in proportion
         - 1.328 V
         - 1.085 V
       * - sinks at 17/16 of half the tail
         - 1.319 V
         - 1.080 V
       * - 0.5 pF xcfx, sink bias not switched
         - 1.3205 V
         - 1.081 V
       * - damping 10.4 kOhm and 1.0 pF
         - 1.304 V
         - 1.094 V

    A stronger pull-up rings on the release, because vout integrates the
    gate's error and the two-stage pull-up acts about 40 ns late, so a
    larger gain overshoots the gate and vout comes back to its peak. The
    smaller damping capacitor was the one clear gain, but it cut loop_gm
    at ff_3v6_m40 and 5 mA to 8.8 dB, under the row's 10 dB. The 0.5 pF
    xcfx also lets the boost's pull-up resist the soft start's ramp, so
    wake at ss_3v0_m40 went from 2.38 us to 2.60 us (2.64 us with the
    holds of note 14). Both load rows now hold at every review corner
    with 1.9 mV and 5.6 mV to spare at the worst one (section 3).

12. **Sink finger width in the load-edge boost.** An early cut of attempt
    (a) drew each sink as one 6 um finger beside a diode of 1 um fingers.
    The narrow-width effect made the sink carry 0.73 uA instead of 1.2 uA,
    so both output mirrors conducted at rest (3.8 and 4.7 uA), vout sat
    10 mV low at 1 mA, and a higher-gain variant oscillated by 0.5 V. The
    sinks and the diode are now built from identical 1 um units at
    L = 2 um, because L = 1 um also lost ratio to DIBL at fast MOS, -40 C.

13. **Limit cycle of the boost under mismatch.** The review of the
    additions ran the regulator with its enables held high at
    ss_3v0_m40 and no load, with mismatch seed 5, for 12 us at 0.5 ns
    steps. vout swung by 42 mV at about 4.1 MHz, and by 44 mV with the
    same seed at ff_3v6_m40. At rest both mirror inputs of the boost sat
    near 0.65 V, so both gate mirrors conducted and fought. In 7 of 12
    seeds at ss_3v0_m40 one input or both sat above 0.25 V. The dead
    zone is 1/8 of the side current wide, and the 2 um long tail copy and
    sinks mismatch by more than that. With the tail, its copy, the sink
    reference and the sinks at L = 8 um, every one of the 12 seeds at
    ss_3v0_m40, ff_3v6_m40 and ff_3v6_85 keeps both inputs at 0.16 V or
    less, and the two seed-5 cases swing by 4 pV at most. The rows
    boost_down_rest and boost_up_rest now hold each input at 0.3 V or
    less in every mismatch sample at the three corners, at 0 and 5 mA
    (0.148 V at worst).

14. **Power-down operating point.** After the boost's mirrors went to
    L = 8 um, the wake bench's operating point at ss_3v0_m40, tt_3v3_27,
    fs_3v0_m40 and ss_bcs_3v0_m40 failed gmin and source stepping and
    fell back to a transient one. With the pass device off, the tail's
    switched supply (ten) and the bias node ibst sat between devices that
    were all off, at levels set by leakage alone (1.19 V and 2.72 V at
    ss_3v0_m40). Holds now pull ten to vss and ibst to vdd while pass_en
    is low, and the operating point converges directly. ibst then takes
    ref_beta's 1 uA through its hold between the bias step and release.

15. **en raced a clock edge in the wake bench.** The wake bench raised en
    at 200 ns, the instant of a rising clock edge, so which edge the
    synchroniser caught was decided by sub-nanosecond delays. Once clk and
    en went through source resistances and the kit's input cells, the
    first flop missed that edge and the wake at ss_3v0_m40 rose from 2.64
    to 2.69 us. Neither figure was wrong, but the bench did not say which
    phase it measured. en now rises 2 ns after a clock edge in the wake,
    ipd and vdd_dip benches, the phase that the synchroniser just misses,
    so every wake figure includes its longest wait.

16. **vdd-good threshold under mismatch.** The first detector had its
    comparator's mirrors at 0.5 um width, and the rising threshold's
    sigma was 52 mV. At ss_bcs_3v0_m40 its mean + 3 sigma was 3.01 V,
    and one seed held vdd_ok low at a steady 3.0 V, so the regulator
    would never wake. Long mirror units, a pair of 16 um2 and a 60 mV
    lower rising threshold give a sigma of 12 mV and 2.81 V at 3 sigma
    (ss_3v0_m40). The thresholds are now rows.

17. **Floating supply of the disabled detector.** With en low, the
    detector's switched supply and the nodes below it were held by
    nothing, and the vdd_dip bench at tt_3v3_27 stopped in its operating
    point. An nMOS now holds the switched supply at vss while the
    detector is off.

18. **Model wake without the boost.** The first model took the soft
    start's tracking lag from the loop's unity-gain frequency, with the
    load-edge boost unbiased. At ss_3v0_m40 the boost's pull-up resists
    the gate during the ramp, and the model woke 11% early, 13% once the
    detector's start was in the transistor wake. The lag now comes from
    a closed-loop release with the boost biased, and the detector is in
    the model, which leaves 1.7% at that corner.

19. **Sequencer image lost in a clean clone.** In the first clean-clone
    CI run the model bench's transistor wake found no sequencer at any
    corner. At tt_3v3_27 ngspice then hung after its operating point, with
    no CPU time used, and at the other corners no enable ever rose.
    ngspice lowercases the strings of a .model line. The clone's folder
    name held capitals, so the absolute path to build/wake_seq.vvp named a
    file that does not exist. The working checkout's path is all lowercase
    and hid this. The bench now copies the image into its run folder and
    names it by a lowercase relative path, as signoff does for its own
    decks. It also fails a wake that outlives 20 minutes, and an ngspice
    log that reports a file it cannot open.

20. **Ringing and spread of the load-edge boost.** In the load_step bench
    at ss_3v0_m40 the first boost, 27:1 down and 25:1 up, swung vout
    between 1.29 and 1.18 V at about 30 MHz after a 100 ns release, and
    its peak spread to 1.328 V over 20 mismatch samples. Read node by
    node, the first 30 ns of an edge are held by the amplifier alone,
    because each mirror input must climb about 0.5 V out of the dead zone
    on under 1 uA before its output conducts. The boost then drives the
    gate at full current and keeps it there for 10 to 15 ns after vout has
    turned, because a diode node at a fraction of a uA discharges slowly.
    The gate overshoots and vout falls back past its target. The variants
    below were run by hand at two corners in copies of the bench deck,
    with the extracted core and the first reference, and were not kept.
    Each figure is the nominal peak on release, with the dip on rise at
    ss_wcs_3v0_85.

    .. list-table::
       :header-rows: 1
       :widths: 46 18 18 18

       * - Variant
         - Peak, ss_3v0_m40
         - Peak, ss_wcs_3v0_85
         - Dip, ss_wcs_3v0_85
       * - first boost, 27:1 and 25:1
         - 1.292 V, rings to 1.182 V
         - 1.318 V
         - 1.085 V
       * - two thirds of that gain
         - 1.277 V
         - 1.320 V
         - 1.083 V
       * - half the gain
         - 1.276 V
         - 1.326 V
         - 1.080 V
       * - a third of the gain
         - 1.285 V
         - 1.342 V
         - 1.075 V
       * - half the gain, 0.06 uA standing into each mirror input
         - 1.276 V
         - 1.316 V
         - 1.086 V
       * - half the gain, mirror inputs parked near threshold by followers
         - not run
         - 1.324 V, vout 6 mV low at rest
         - 1.080 V
       * - half the gain, 3 uA tail
         - 1.277 V
         - 1.319 V
         - 1.084 V
       * - mirrors at twice the length, gain kept by width
         - 1.294 V
         - 1.332 V
         - 1.083 V
       * - fb_copy bias at 60 kOhm
         - 1.286 V
         - not run
         - not run
       * - 30 to 120 fF from vout to the pull-up input
         - 1.300 to 1.338 V
         - not run
         - not run
       * - gate damping 10.4 kOhm and 1.0 pF, 3 uA tail
         - 1.270 V
         - 1.299 V
         - 1.100 V

    Half the gain removed the ring after the edge at every locked corner
    and kept the peak, so it was kept. A standing current small enough to
    leave vout in place does not reach the mirror inputs, which sit below
    the sinks' excess, and parking the inputs near threshold moved vout by
    6 mV. Longer mirrors for matching slowed the inputs further. The
    smaller damping capacitor was the one large gain, but it took loop_gm
    at 5 mA to 9.6 to 9.8 dB at the locked corners (8.3 dB at ff_3v6_m40),
    under the row's 10 dB, and 1.1 pF at 8.4 kOhm still left 9.4 dB at
    ff_3v6_m40. The boost_loop bench now holds both mirrors conducting and
    measures the output impedance: with the boost off it peaks 4.9 dB over
    the 60 pF alone at ss_3v0_m40, and with the boost active at 7.8 dB at a
    ninth of the first gain, 11.7 dB at a third and 14.5 dB at half. The
    boost's small-signal loop is therefore lightly damped at any gain that
    still helps an edge. The row boost_peaking stays open in the list of
    pending rows, and its figures from the sign-off run are in the
    README's results table.

21. **Slow start of the vdd-good detector on rppd.** The detector's
    divider was moved from rhigh to rppd at about 1.15 MOhm (3 uA), with
    the comparator's tail mirrored from the divider's diode. The
    resistors then add about 100 fF to tap and vtop, and in a copy of the
    vdd_good bench at ss_3v0_m40 the start from en took 115 ns against
    the row's 100 ns, because the tail at 0.5 uA charges the comparator
    slowly. A capacitor from vtop to en_b (xc_kick, 96 fF) now pulls vtop
    down as en_b falls, so the tail starts with many times its bias. With
    its plates the other way round, vdd_dip at tt_3v3_27 lost its
    operating point, and the bottom plate therefore goes to en_b. xc_top
    and xc_lead were scaled with the new parasitic load of tap. The
    vdd_good rows hold the start at every corner, and ``make corners``
    runs the bench at the crossings with cap_cmim at its limits.

22. **Operating point of the wake bench.** In ``signoff run
    signoff/regulator.toml`` the planted soft_start_length fault was not
    caught, because the wake bench at tt_3v3_27 with the fault applied
    stopped with "Transient op failed, timestep too small" and gave no
    figure. gmin stepping and source stepping had failed before it. In the
    same run the mismatch samples 7 and 9 of wake_mismatch at ss_3v0_m40
    found their operating point only by the transient fallback. With en
    low, nodes behind the disabled blocks' off switches are set only by
    junction leakage, and the Newton solution of such nodes is fragile.
    Which node failed was not traced. The wake bench now gives every
    node 1 TOhm to ground (``.option rshunt=1e12``), a few pA at most. The
    fault at tt_3v3_27 then gives a wake of 3.137 us against the row's
    3 us, and ten samples at ss_3v0_m40 converged without the fallback,
    2.486 to 2.536 us against 2.480 to 2.533 us before (``signoff sim
    signoff/regulator.toml wake``, extracted core).

23. **Gain margin at fast MOS, -40 C, 5 mA.** After the divider went to
    80 kOhm and the boost to half gain, the loop bench at ff_3v6_m40 and
    5 mA gave 9.92 dB of gain margin against loop_gm's 10 dB, a crossing
    corner that CI does not run (design review, B2). The divider's
    20 kOhm at fb and the amplifier's input capacitance put a pole near
    the 40 MHz phase crossing. A 98 fF cap_cmim from vout to fb (xcff)
    adds a zero near that pole, so fb follows vout there. In ``signoff
    sim review/crossings.toml loop`` at that corner (core extracted), 25,
    50, 98 and 182 fF gave 11.0, 11.9, 12.6 and 12.1 dB, and 98 fF was
    kept. ``make corners`` holds loop_gm at every crossing. With xcff,
    the fall of vout in the wake at ss_3v0_m40, where the boost resists
    the ramp, grew from 47 to 90 mV (``make sim CORNER=ss_3v0_m40``, core
    extracted). Its cause was not traced, and no row judges that fall
    yet.

24. **Loop slewing on the first linear ramp.** The first cut of the
    current-charged soft start copied the ramp current into comp with the
    14 units of the capacitor ratio 2 Cc / Cramp. At ss_3v0_m40 vout
    lagged twice vref_ss by 0.12 V when the comparator tripped and took
    0.3 us more to come within 1%, a wake of 0.91 us. The amplifier's
    input pair, the comparator and the wires add about 0.2 pF to the
    0.94 pF ramp capacitor, so 14 units left the pair to carry about a
    third of Cc's current, which its 20 uA tail cannot do without a large
    input error. 18 units track the ramp (0.74 us). The variants here and
    in notes 25 to 27 were run by hand in copies of the wake bench with
    the extracted core and the other blocks from their schematics, and
    were not kept.

25. **The boost fought the end of the ramp.** With its bias still
    switched by pass_en, the boost's sink_ref charged on 1 uA for about
    0.7 us at ss_3v0_m40, while its 2 uA tail ran within 0.25 us. When the
    ramp ended both mirror inputs sat at 0.8 V, so both gate mirrors
    conducted and fought, and vout crept from 1.16 V to 1.2 V over 0.6 us.
    The boost's bias now starts with bias_en, two capacitors kick ibst and
    sink_ref at bias_en so that both settle within 0.15 us, and the mirror
    inputs are held while the ramp runs. fb_copy is held on fb over the
    ramp so that the boost is inside its dead zone when it is let go.

26. **Gate fall at release.** Released from vdd, the pass gate took 70 to
    100 ns to fall to conduction on the amplifier's current, so vout
    started late, lagged the ramp and overshot it while catching up. A
    gate preset on a 1 uA replica with the amplifier running lost against
    the amplifier's own pull, which left the gate at 2.9 V. A kick
    capacitor of 0.3 or 0.6 pF from pass_en_b to the gate moved it only
    to 2.7 V, because the 1.25 pF damping capacitor absorbs it, and the
    wake did not change (0.96 us). A closed loop before release, with
    vref_ss held 15 mV above vss, bumped vout to 0.35 V when the
    amplifier started and had not settled by release. Two changes were
    kept: the Cc copy runs from bias_en, so it pulls comp down while
    xpull still holds the gate, and a replica diode of half the pass
    device takes that pull before release, so the gate waits at
    conduction. vout then follows the ramp within 1 to 17 mV from its
    first quarter, at all three corners.

27. **Fall of vout at the end of the ramp.** When the comparator trips,
    the ramp current and its two copies stop within a few ns, and the
    loop is left to remove the ramp's remaining tracking error on its own.
    vout falls back by 10 to 36 mV over the locked corners before its
    final approach, against the 10 mV of the row wake_dip. The error at
    the trip is the sum of the comparator's trip point (10 to 25 mV under
    vref), the advance that the boost's 0.5 pF sense capacitor gives fb
    through the fb_copy hold switch (26 to 42 mV at fb), and the copies'
    ratio error, which makes vout lead the ramp at ff_3v6_85 and lag it at
    ss_3v0_m40. The attempts below were measured in the wake bench, at
    1 mA, nominally.

    .. list-table::
       :header-rows: 1
       :widths: 55 15 15 15

       * - Variant
         - ss_3v0_m40
         - tt_3v3_27
         - ff_3v6_85
       * - Cc copy alone, 2:1 comparator, 21 kOhm landing
         - 36 mV
         - not run
         - not run
       * - Cout copy of 80 units added
         - 13 mV
         - 21 mV
         - 33 mV
       * - Cout copy of 110 units, 1.5:1 comparator, 5.2 kOhm landing
         - 12 mV
         - 18 mV
         - 28 mV
       * - xcff at 50 fF
         - 9 mV
         - 15 mV
         - 25 mV
       * - xcff at 50 fF, ramp capacitor of 1.25 pF, copies scaled to it
         - 11 mV
         - 17 mV
         - 25 mV
       * - steering pair that ends the ramp gradually
         - 12 mV, 0.85 us
         - not run
         - not run
       * - gate preset on a 5 uA replica in a sequencer state of its own
         - 13 mV
         - 24 mV
         - 40 mV
       * - half-size replica preset, a sink copy for the sense capacitor
           so fb is not led, copies 12% smaller
         - 22 mV
         - 28 mV
         - 41 mV
       * - half-size replica preset, kicks, HOLD of two cycles (kept)
         - 10.5 mV
         - 21.5 mV
         - 36.1 mV
       * - kept variant with the comparator on fb and the sense copy
         - 27 mV
         - 25 mV
         - 27 mV
       * - the same with a 26 kOhm landing
         - 29 mV
         - 32 mV
         - 39 mV
       * - the same with copies 10% smaller
         - 34 mV
         - 31 mV
         - 34 mV

    No variant held 10 mV at all three corners. The remaining course is to fade the copies over the loop's response time
    while the ramp ends, which needs a ramp end that tracks it. The row
    wake_dip stays open in the list of pending rows with the kept
    variant's figures.

28. **Preset current and the wake with no load.** The first gate preset
    let the whole Cc copy (18 units) pull comp before the release, and the
    half-size replica then let the pass device carry 131 to 142 uA into
    the discharge switch at ff_3v6_85, so vout sat at 0.12 V at release.
    With no load the pass device can only stop sourcing, and the wake at
    that corner overshot to 1.281 V nominally and 1.262 to 1.326 V over
    six mismatch samples, after which vout drained on the divider alone and
    ready rose before vout was within 1% in four of the six (design
    review, W5 and W6). Only an eighth of the copy now runs before the
    release, which leaves vout within 10 mV of vss at release at the three
    corners and the nominal overshoot at ff_3v6_85 with no load at
    65 mV. A Cout copy cut to 85 units, so that the pass device would
    always source part of the ramp, made that overshoot worse (86 mV), and
    was not kept. The wake bench now prints ready's margin over the 1%
    point, and rows hold it at no load and 1 mA and over ten samples at
    ff_3v6_85 with no load.

    The amplifier's own start still pulls the gate down for about 100 ns
    after bias_en, because vbn_cas settles before vbp_cas, and vout then
    rises to 50 mV at 1 mA and 154 mV with no load at ff_3v6_85 before the
    discharge switch brings it back, all before the release. Holding the
    gate at vdd over that time would leave the preset too little time at
    20 MHz, and this is not repaired.

29. **ready before the 1% point with no load.** In the first clean-clone
    CI run of this sequence, the row ready_after_settle_mismatch found
    ready 83 ns before vout was within 1% in sample 2 of ten at ff_3v6_85
    with no load, and early in three samples. There vout overshoots by up
    to about 65 mV at the end of the ramp (failure note 28), and with no
    load only the 15 uA divider brings it back into the band. RELEASE now
    lasts 16 cycles instead of 12, so ready rises 1.05 us after en at
    20 MHz instead of 0.85 us, while the wake to 1% is unchanged.

30. **A proportional fast path rang between the rails.** The first class-AB
    fast path had the present structure (three push-pull gain stages fed
    from vout through coupling capacitors, each resting on the replica of
    its output device) with 0.5 uA stages on 350 and 700 kOhm loads and
    output devices eight times wider than today. Alone it reached 317 uA
    into the gate on a 30 mV step at ss_3v0_m40, but only 100 to 200 ns
    after the step, because each stage output is a node of about 100 fF
    driven by a fraction of a microampere. In the regulator a 10 ns
    release then swung vout between 0.30 and 1.66 V and never settled,
    and with an ideal 450 pF bank and 12.5 pF of extra Cc the limit cycle
    stayed (vout 1.04 to 1.46 V). With the pull-down branch alone, the gate
    was slammed to 0.1 V and vout sat at 1.5 to 1.6 V for the 3 us that
    were run. A path whose drive grows with the error, but whose own nodes
    lag by tens of ns, overshoots the gate and drives the pass device and
    Cout as a second, underdamped loop. A 20 ns input coupling, so that the
    drive follows the slope of vout rather than its error, did not damp it.
    The outputs were cut to 1 um (pull-down), 3 um (pull-up) and 2 um
    (sink) and the stage gain halved (175 kOhm), which is the kept design.
    Its drive on a 30 mV step is 2 to 7 uA against the 150 uA of the plan,
    and held conducting its loop peaks at 18 dB (ss_3v0_m40) and 24 dB
    (ff_3v6_85). These figures are from scratch runs with the extracted
    core and the other blocks from their schematics.

31. **Sensing the folding node.** A second attempt took the gate pull-up
    and the vout sink from comp, on the argument that comp rises once Cc's
    current exceeds the 20 uA that the output cascode can give up. With
    the extra Cc comp follows vout almost one for one when the cascode is
    off (0.21 V of comp for 0.23 V of vout at ss_3v0_m40), so it brings no
    gain, and its rest level moves from 0.32 V at ss_3v0_m40 to 0.48 V at
    ff_3v6_85, where a sink on comp conducted at rest and held vout at
    1.07 V. It was dropped.

32. **The stable fast path broke the wake.** The kept cut of note 30
    (outputs of 1, 3 and 2 um, 175 kOhm stage loads, inputs held on their
    replicas while pass_en is low and while the soft start ramps) held the
    100 ns rows with 1 mA (release 1.251 to 1.267 V, rise 1.113 to
    1.138 V over 20 samples at ss_3v0_m40, against 1.311 and 1.098 V with
    the boost) and lowered the base's 10 ns release from 2.2 to 1.5 V.
    With no other load the rise still dipped to 1.027 to 1.073 V. It
    then failed the wake. While the inputs were held, the coupling
    capacitors' charge from the ramp of vout went into the replica diodes,
    which can absorb current in one direction only, and pushed the pMOS
    replica to 3.5 V, above vdd. The pMOS halves of the stages stayed off
    for microseconds after the ramp, so the gate pull-up and the vout sink
    conducted and vout crept from 0.73 to 1.01 V over 2 us at tt_3v3_27
    with 1 mA. Holding the inputs on vss and vdd instead left the replicas
    to recover on their 0.25 uA bias for about 2 us, and the stages came
    out of that unbalanced, so vout sat at 1.175 V when ready rose in the
    large-capacitor variant. A replica bias stiff in both directions would
    need several microamperes more, beyond the 5 uA that the path may
    draw. The path was not kept, and the dead-zone boost of note 20 is
    still in pass_stage. These figures are from scratch runs and single
    signoff sim runs with the extracted core.

33. **vdd_ok chattered at the falling threshold.** The first cut of the
    detector's xc_lead switching, which keeps that capacitor off tap
    while ok is low (design review R3), passed every vdd_good row, but
    the model bench's detector deck found vdd_ok rising again for 4 ns at
    the falling threshold of a 20 mV/us ramp, so its second rise, which it
    reads as the rising threshold, came at 2.551 V and model_wake gave no
    figure in the first CI run. xlead_off was a fast switch. It lifted the
    lead plate to vdd while xlead_on was still closing, and the kick
    through the plate carried tap back over vref. xlead_off is now weak and
    slow (0.3 by 4 um), and the detector deck gives 2.551 V falling and
    2.678 V rising with one rise of vdd_ok.
