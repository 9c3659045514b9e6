==========================================================================
1 Design review of the plan
==========================================================================

The findings DR1 to DR8 come from the design review of the plan that
preceded design work, in which the reviewers had only the specification and
the plan. Each finding names a failing case, and the test or run that now
covers it. A second reading of the plan added R2-1 and
R2-2, and the first transistor runs added R3-1. The figures of a failing
case are those measured when the case was found. The test column names
the rows that now cover each finding. Their figures are given once, in the
README's results table and in the datasheet, from ``signoff run
signoff/regulator.toml``, and in doc/corners.rst from ``make corners``.
Only the runs made for a single finding are quoted here.

1.1 Findings
==========================================================================

The table lists each finding with its severity, the fix, and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - No load at slow-cold: the Cc current returns through the output
       cascode, and with 0.2 to 0.5 pF of gate a lightly damped pole pair
       leaves 20 to 37 degrees.
     - breaks loop_pm
     - Output branch at 20 uA through a 1:2 top mirror, Cc 7.5 pF. The
       first transistor run showed the pair is worst at 1 and 5 mA rather
       than at no load (R2-1), which the gate damping network fixes.
     - loop bench, rows loop_pm and loop_gm at 0 and 5 mA, every corner.
   * - DR2
     - vout at 3 sigma: the folding sinks' current error enters with
       gm_sink / gm1 of 1.6 or more, 38 mV at vout with L near 1 um.
     - breaks vout
     - Sinks of 88 um2 units (176 and 264 um2 a side, L = 4 um), pair
       40 um2 a device, mirror 40 um2 a unit, divider rppd 1 um wide.
     - dc_out, row vout with 20 samples a corner and load, with the
       input offset printed beside vout.
   * - DR3
     - No load at fast-hot: the pass device needs the gate at the
       amplifier's upper swing limit, the top cascode leaves saturation and
       the gain collapses.
     - threatens vout and ea_gain
     - The plan's current ratio of 230 cannot be had on this kit (63 to 111
       from ``make gmid``). The pass device is 100/0.5 um, the top mirror
       was rebiased and the nMOS cascodes got drain shields (failure notes
       3, 8 and 9).
     - dc_out prints gate_headroom_v and stack_vds_v. Row ea_gain from
       ea_ol at the regulator's own gate voltage, at the locked corners
       and at the review corners (``make corners``).
   * - DR4
     - Load falls from 5 to 0 mA in 10 ns, or vdd steps 3.0 to 3.6 V: only
       the mirror's 20 uA lifts the gate and vout reaches about 2.7 V.
     - damages the load
     - A load-edge boost in pass_stage drives the gate through current
       mirrors when vout moves fast (L1 below). 10 ns edges and supply
       steps are outside the rows, and the datasheet states the limit.
     - load_step bench, rows load_release and load_rise (L1).
   * - DR5
     - Power order: with dvdd at 0 V the cross-coupled shifters hold an
       undefined state, and ready can claim an output that is not there.
     - can damage the load
     - level_up defaults low: a capacitor pair sets the latch while vdd
       ramps and a weak keeper holds out low with no static current.
       Host conditions go in the datasheet, which is not written yet.
     - rows powerup_ramp and powerup_nodvdd (out at most 0.3 V), and
       function_typical and function, which check vout when ready rises.
   * - DR6
     - en falls while clk is stopped, and a synchroniser that waits for a
       clock never leaves READY.
     - breaks ipd
     - en low clears the synchroniser, counter and state asynchronously.
     - ipd bench, which stops the clock before en falls, and the logic
       bench, row logic_bench.
   * - DR7
     - Slow-cold bias takes longer than a 400 ns BIAS or 200 ns AMP step.
     - eats wake margin
     - BIAS 12 and AMP 8 cycles at 20 MHz.
     - rows ref_start and wake, every corner.
   * - DR8
     - The stretch wake of 1 us cannot be reached by shorter steps.
     - stretch only
     - None in this design. The wake boost is planned later.
     - wake_stretch row, printed as missed.
   * - R2-1
     - At 5 mA the compensation pole pair is least damped and the loop
       gain peaks near 40 MHz with about 1 dB of gain margin.
     - breaks loop_pm
     - Held: the first cut had its phase past -180 degrees at the last
       0 dB crossing at 1 and 5 mA. An rppd of 8.4 kOhm and a cap_cmim of
       1.25 pF from the gate to vdd damp the pair and leave the gate
       following vdd (failure notes 1 and 9).
     - loop bench, loop_pm and loop_gm, every corner, and at the review
       corners (``make corners``).
   * - R2-2
     - The amplifier gain is measured with its output at 0.6 V, where the
       pass gate never sits, so a mirror that loses its cascode gain at the
       real gate voltage still passes.
     - hides an ea_gain miss
     - Held: at ff_3v6_85 and no load the gain was 51.5 dB. ea_ol now
       servos each of two amplifiers to the gate voltage of a regulator at
       0 and 5 mA at the same corner and reports the lower gain.
     - ea_ol, row ea_gain, every corner.
   * - R3-1
     - At pass release the loop slews from vout = 0, the Cc current turns
       the output cascode off, and the gate stays low while vout passes
       its target: 3.2 V at ff_3v6_85.
     - damages the load
     - soft_start holds the amplifier's reference input at vss until
       pass_en rises and then lets it follow vref with a 200 ns time
       constant. Its own review is in section 1.3.
     - wake row wake_overshoot (at most 120 mV), every corner.

1.2 Review of the first landing
==========================================================================

The first landing, with the schematic complete and no layout, was reviewed
against the specification and the plan, and the findings below name the
failing case that each one showed. The table gives the fix and the run
that now covers each. L1, L2, L5, L8 and L9 were repaired before the core
was drawn, so their figures are from the extracted core. The review corners
are the thirteen of ``make corners`` (section 3).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - With the enables high and 1 mA held, a 5 to 0 mA fall in 100 ns
       lifted vout to 1.335 V at tt_3v3_27 and 1.365 V at slow MOS, 3.0 V,
       85 C, and a 0 to 5 mA rise pulled it to 1.060 V there. Only the
       mirror's 20 uA moves the gate.
     - damages the 1.2 V load
     - A load-edge boost in pass_stage, outside the drawn core (failure
       notes 11 and 12), reworked after the review of the second landing
       (S1 and S7 in section 1.5). 10 ns edges still overshoot, and the
       datasheet states 100 ns as the fastest load edge.
     - load_step bench, rows load_release (at most 1.32 V) and load_rise
       (at least 1.08 V) at every corner, their mismatch rows and the
       review corners. ss_wcs_3v0_85 misses and is listed open (S1).
   * - L2
     - ea_gain was 62.4 dB at ff_3v6_85 and 60.6 dB at ff_wcs_3v6_85 with
       no load, where the gate sits 0.52 V below vdd, and 62.4 dB at 5 mA
       at slow MOS, 3.0 V, 85 C with the nMOS cascode at 0.24 V.
     - margin under 3 dB
     - Drain shields over the nMOS cascodes and a 100 um pass device
       (failure notes 8 and 9).
     - ea_ol at 0 and 5 mA, every review corner (``make corners``), and
       row ea_gain_mismatch, 10 samples a corner. dc_out prints
       gate_headroom_v and stack_vds_v (doc/corners.rst).
   * - L3
     - ready is a timer, so a clock 20% fast raises ready before vout has
       settled at slow MOS, 3.0 V, 85 C.
     - misleads the host
     - The datasheet states a clock range of 10 to 21 MHz. The logic
       bench runs the sequencer with the real-number model at both ends
       of it, with the parameters of tt_3v3_27, ss_3v0_m40 and ss_3v0_85,
       and counts a failure where ready rises before vout is within 1%.
     - logic bench, row logic_bench (failures = 0).
   * - L4
     - The benches drive clk, en and rst_n from ideal sources.
     - bench realism
     - clk, en and rst_n now pass through 500 Ohm and 0.5 pF from the
       host and a kit input cell (sg13g2_buf_1) on dvdd inside the macro
       before the cosim bridges. ipd prints the dvdd current beside the
       vdd current.
     - wake, ipd and vdd_dip benches.
   * - L5
     - The signoff library listed ea_core beside its two subcircuits, so a
       schematic copy of ea_fc or bias_cascode could be simulated beside
       the drawn core.
     - hides the extracted core
     - ea_core is one leaf with its layout key. The cells.spice of the
       loop run at tt_3v3_27 and no load was read. It holds ea_core as
       extracted by Magic, flat, with no ea_fc or bias_cascode subcircuit,
       and level_up, ref_beta, soft_start and pass_stage from their
       schematics.
     - the regulator run's netlist, read once.
   * - L6
     - iq was 111.9 uA of 120 uA at tt_3v3_27.
     - small margin
     - The budget was set again after the review of the second landing
       (S2 in section 1.5).
     - rows iq and iq_mismatch.
   * - L7
     - vdd collapses and returns in 1 us with the regulator enabled, the
       soft start is not reset, and vout peaks near 2.5 V.
     - damages the load
     - A vdd-good detector (vdd_good) compares a divided vdd with vref
       while en is high. Its output, shifted to dvdd, clears the sequencer
       as en does, so a return runs the whole wake with the soft start.
       Its review is in section 1.4.
     - vdd_dip bench, rows vdd_dip_peak (at most 1.32 V) and
       vdd_dip_return, at every corner.
   * - L8
     - At power-down the vout discharge pulled comp to -0.51 V at
       tt_3v3_27 and -0.59 V at ss_3v0_m40 through Cc, and fold_l to
       -0.46 V.
     - substrate injection beside the receiver
     - Holds driven by amp_en_b clamp comp and fold_l to vss in
       power-down (failure note 10).
     - ipd bench, rows pd_comp_low and pd_fold_low (at least -0.3 V),
       and the review corners.
   * - L9
     - No row judged the reference's start on a vdd ramp. Without xhold
       the start moved from 6.3 to 6.8 us to 9.0 to 11.7 us on the 10 us
       ramp and every row still passed.
     - the fix of failure note 6 was unguarded
     - Row ref_ramp_start, at most 8.3 us, which is where the ramp passes
       3.0 V. The sizing comments that the simulation contradicted were
       corrected.
     - ref_start bench, row ref_ramp_start, and the review corners.

1.3 Review of the additions
==========================================================================

The soft start, the gate damping network, the level shifter's power-on
default, the load-edge boost with its bias from ref_beta, and the
amplifier's power-down holds came after the review of the plan. They were
reviewed against the specification and the plan alone, by working
concrete cases at the worst corners in copies of the bench decks. The
review reported three faults, listed below with the fix and the run that
now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R4-1
     - Enables held high at ss_3v0_m40, no load, mismatch seed 5, 12 us:
       vout swung by 42 mV at about 4.1 MHz (44 mV at ff_3v6_m40). Both
       mirror inputs of the boost rested near 0.65 V, and 7 of 12 seeds
       had one above 0.25 V.
     - breaks vout
     - The boost's tail, its copy and its sinks went from L = 2 um to
       L = 8 um (failure note 13).
     - Rows boost_down_rest and boost_up_rest, 20 samples at each of the
       three corners, 0 and 5 mA. The two seed-5 cases, rerun by hand:
       4 pV at most.
   * - R4-2
     - load_rise at slow MOS with wcs passives, 3.0 V, 85 C, a corner
       the review corners did not hold: 1.0779 V against 1.08 V, with the
       release at 1.3186 V against 1.32 V.
     - misses a project row inside the ranges
     - xcfx to 0.5 pF, with the L = 8 um mirrors (failure note 11). The
       corner ss_wcs_3v0_85 joined the review corners.
     - ``make corners``, load_step at 13 corners. With the boost of the
       second landing ss_wcs_3v0_85 misses again (S1 in section 1.5).
   * - R4-3
     - iq is 115.6 uA of 120 uA at tt_3v3_27, and one of 15 mismatch
       samples there drew 120.9 uA.
     - small margin
     - None. The row judges the typical corner without mismatch, as the
       specification sets it. The review of the second landing made
       the spread a row of its own (S2 in section 1.5).
     - rows iq and iq_mismatch.

The review found no fault in the other blocks. A sequenced wake at 1 mA
at seven corners took 1.95 to 2.44 us with no overshoot, so the boost did
not fight the soft start there (before the 0.5 pF xcfx, which added up to
0.26 us, see failure note 11). With dvdd at 0 V, vdd ramps of 100 ns,
1 us and 1 ms left every enable below 0.21 V and vout below 1.6 mV. In
power-down comp and fold_l stayed above -30 mV at ff_3v6_85 and
ff_3v6_m40. On a 10 us vdd ramp ibst tracked iref at about 0.1. The
drain shields were not run in a case of their own.

Two observations were not counted as faults. The 10 ns load edges reach
1.74 to 2.10 V and 0.81 to 0.92 V, and the datasheet gives 100 ns as
the fastest edge (section 3.1, host conditions). A vdd ramp with the enables already high lifts vout to
1.45 V at ss_3v0_m40, which the host condition that en stays low until
vdd is in range excludes.

1.4 Review of the vdd-good detector
==========================================================================

The vdd-good detector (vdd_good with its level_up and level_down), its
path into the sequencer's clear, and the vdd_dip bench were reviewed
against the specification and the plan by working concrete cases at the
worst corners, with mismatch, at the crossing corners and in copies of the
bench decks. The review reported four faults, listed below with the fix
or the reason for none and the run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - With mismatch the rising threshold reached mean + 3 sigma of
       2.98 V at ss_3v0_m40 and 3.01 V at ss_bcs_3v0_m40 (40 seeds,
       sigma 52 mV). In one seed at ss_bcs_3v0_m40 vdd_ok stayed low for
       38 us at a steady 3.0 V, so the regulator never woke. No row held
       the thresholds.
     - regulator stays off at a valid supply
     - The comparator's mirrors were made long and its pair wider, which
       took sigma to 12 mV, and the rising threshold was lowered by
       60 mV. Rows now hold the thresholds, the hysteresis and the start
       time at every corner, and the rising threshold at mean + 3 sigma
       of 10 samples at ss_3v0_m40.
     - vdd_good bench, rows vdd_good_rise (at most 2.95 V),
       vdd_good_rise_mismatch (at most 2.98 V), vdd_good_fall (at least
       2.3 V), vdd_good_hysteresis and vdd_good_start.
   * - V2
     - vdd_dip at tt_3v3_27 stopped in its operating point, because the
       detector's switched supply floated while en was low.
     - the row could not be measured
     - The switched supply is held at vss while the detector is
       disabled.
     - vdd_dip at every corner, rows vdd_dip_peak and vdd_dip_return.
   * - V3
     - A dip with edges faster than about 100 ns passes the detector:
       vdd 3.3 to 2.0 V and back with 50 ns edges lifted vout to 1.339 V
       at tt_3v3_27, and to 1.6 V with 20 ns edges to 1.493 V.
     - damages the load under fast supply steps
     - None in this release. The datasheet states that vdd falls and
       returns no faster than 1 us, the case the vdd_dip bench holds. A
       fast path that pulls the pass gate to vdd on a supply step is
       left to the larger-capacitor mode.
     - vdd_dip bench at 1 us edges. The fast cases were run once, in
       the review only.
   * - V4
     - A 200 ns dip to 2.5 V trips the detector on its return, the
       discharge empties vout within 70 ns, and ready is back 3 us later.
     - output outage
     - None. A dip below the falling threshold restarts the wake by
       design, and the datasheet says so. Ride-through would need a
       deglitch and a discharge that waits, which the specification does
       not ask for.
     - vdd_dip bench (1 us edges).

The review found the following sound, on the schematic before the fixes
above. Over twelve corners the thresholds spanned 2.61 to 2.86 V rising
and 2.48 to 2.74 V falling, with 122 to 130 mV of hysteresis, a start of
37 to 77 ns, 0.99 to 2.81 uA while enabled and at most 0.2 nA disabled.
ok stayed below 2 uV at 1.6 V. Dips to 1.6 V and 0 V held for longer
than 1 us restarted the wake with no overshoot, and vout went no lower
than -6.6 mV. A vdd ramp from 0 V with en already high gave ready at
about 14 us at ss_3v0_m40 and no overshoot. The wake at ss_3v0_m40 and at
the crossings, en toggling while the detector starts, supply ripple and
runt pulses on vdd_ok at the asynchronous clear were not run in the
review. The last was judged by reading the RTL, since d_cosim cannot show
it.

1.5 Review of the second landing
==========================================================================

The second landing (ea_core drawn and extracted, the model, the logic
bench, the load-edge boost and the vdd-good detector) was read and run
again with mismatch and at the crossing corners. It reported the seven
faults S1 to S7 below. Their failing-case figures come from that
review's runs, which simulated the extracted ea_core with the other
blocks from their schematics. A reading of the plan's changes for them added P3
to P5. The rows named in the test column are judged by ``signoff run
signoff/regulator.toml``, and their figures are in the README's results
table and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - load_release with 20 mismatch samples peaked above 1.32 V in 2
       samples at ss_3v0_m40 (1.328 V at worst) and in 10 at
       ss_wcs_3v0_85, where load_rise also fell to 1.075 V. The boost's
       minimum-size mirror diodes run below 1 uA and their gains spread
       by 30 to 40% per sigma.
     - breaks a project row for some parts
     - The boost's gain was halved, which took out the ring (S7) and
       narrowed the spread at ss_3v0_m40. Matched units large enough for
       a few percent of gain sigma slow the diode nodes past the edge
       (P4), and a standing current small enough to leave vout in place
       did not reach the mirror inputs (failure note 20). At
       ss_wcs_3v0_85 load_release is still missed nominally, and both
       rows in about half of 20 mismatch samples. The item is open in the
       list of pending rows.
     - rows load_release_mismatch and load_rise_mismatch, 20 samples at
       ss_3v0_m40. load_step with 20 samples at ss_wcs_3v0_85, outside
       CI, in doc/corners.rst section 3.3.
   * - S2
     - iq with mismatch at tt_3v3_27: 40 samples, mean + 3 sigma
       123.2 uA against 120 uA.
     - binding row fails at 3 sigma
     - The reference runs at 5 uA a branch with its 10 uA output kept,
       the divider at 80 kOhm (15 uA, P3), and the detector's divider at
       1.15 MOhm of rppd.
     - rows iq and iq_mismatch (mean + 3 sigma of 20 samples at
       tt_3v3_27, at most 120 uA). The datasheet gives iq at every
       locked corner and the spread.
   * - S3
     - The detector's divider and the boost's fb_copy bias were rhigh,
       which the specification does not name.
     - circuit outside the specification
     - Both are rppd, the detector's at 1.15 MOhm (P5) and the bias at
       230 kOhm. No rhigh is left in circuits/.
     - every vdd_good, vdd_dip and load row; the noise bench prints the
       noise density at fb_copy and at the detector's tap.
   * - S4
     - wake with mismatch at ss_3v0_m40 reached about 2.92 us at mean +
       3 sigma, while ready comes 2.86 us after en at 21 MHz.
     - misleads the host, thin wake margin
     - No change to the sequence. The wake at ss_3v0_m40 is shorter
       after the changes of S1 to S3, and the datasheet's clock range was
       checked against the slowest sample of the row below, against
       which 21 MHz holds (datasheet section 5.1).
     - row wake_mismatch, 10 samples at ss_3v0_m40, every sample at
       most 3 us.
   * - S5
     - The datasheet's table of the published amplifier said "not run
       alone" for phase margin and supply current.
     - the comparison incomplete
     - ea_ol prints the amplifier's phase margin into 5 pF and ea_core's
       supply current.
     - ea_ol at the three corners, datasheet section 8.
   * - S6
     - Figures copied by hand had drifted from their runs, the docs
       said "will" for what was done, and the boost's devices and nets
       had short names.
     - a reader is misled
     - Each figure is given once, from its run, and the review tables
       cite the rows by name. The boost's devices and nets have whole-word
       names (xdown_out, up_mirror, fb_copy and so on).
     - read
   * - S7
     - The boost rang: at ss_3v0_m40 the 100 ns release swung vout
       between 1.294 and 1.181 V at about 30 MHz, because the boost is a
       second loop driven hard once its mirrors conduct.
     - transient set by a limit cycle
     - Half the gain removed the ring after each edge. The boost's own
       loop still peaks far above 6 dB when held active, and that row is
       open (failure note 20). The bursts within the edge remain (B1).
     - rows load_release_ring (at least 1.19 V) and load_rise_ring (at
       most 1.21 V) at every corner; row boost_peaking, open.
   * - P3
     - A 10 uA divider would leave about 50 degrees at ff_3v6_85, no
       load.
     - loop_pm near its limit
     - The divider is 80 kOhm, 15 uA.
     - rows loop_pm and loop_gm at every corner and at the crossings
       (``make corners``).
   * - P4
     - Mirror units large enough for 5% gain sigma slow the diode nodes
       past the edge.
     - the S1 fix would undo the boost
     - The small units were kept and the gain halved (S1).
     - rows load_release_mismatch and load_rise_mismatch.
   * - P5
     - 3.1 MOhm of rppd slows the detector's start to about 140 ns.
     - the S3 fix slows the detector
     - 1.15 MOhm with the comparator's tail mirrored from the divider's
       diode, and a kick capacitor that starts the tail (failure note
       21).
     - row vdd_good_start at every corner; vdd_good at the crossings with
       cap_cmim at bcs and wcs (``make corners``).

1.6 Review of the reworked boost and detector
==========================================================================

The reworked boost, divider, reference and detector of section 1.5 were
reviewed against the specification and the plan by working concrete
cases at the worst corners, with mismatch, in copies of the bench decks
and in decks of the review's own. The review reported the five faults
below. The figures in the failing-case column are those of the review's
runs, on the circuits before the fixes in the table, with ea_core
extracted and the other blocks from their schematics. The detector and
mirror cases simulate those blocks alone, from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - load_step at ss_wcs_3v0_85: release 1.327 V and rise 1.079 V
       nominally, and with 6 mismatch samples 1.308 to 1.353 V and 1.073
       to 1.086 V. Within the 100 ns edge vout rises and falls in bursts
       about 60 ns apart, because the half-gain boost engages in bursts.
       At ff_3v6_85, 8 samples held the row, with a release sigma of
       15 mV.
     - breaks two project rows at a crossing corner
     - None in this release. The ss_wcs_3v0_85 miss is open in the list
       of pending rows with the figures of a 20-sample run. The bursts
       inside the edge are the boost's own loop (row boost_peaking,
       open).
     - load_step with 20 samples at ss_wcs_3v0_85 and at ff_3v6_85
       (doc/corners.rst section 3.3), outside CI.
   * - B2
     - loop at ff_3v6_m40, 5 mA: gain margin 9.92 dB against loop_gm's
       10 dB, and 9.78 to 10.03 dB over 6 samples. The 80 kOhm divider
       took 0.36 dB and the reworked boost 0.17 dB.
     - breaks a project row at a crossing corner
     - A 98 fF feed-forward capacitor from vout to fb (xcff) keeps fb from
       lagging vout near the 40 MHz phase crossing. In the loop bench at
       ff_3v6_m40 and 5 mA, 25, 50, 98 and 182 fF gave 11.0, 11.9, 12.6
       and 12.1 dB (``signoff sim review/crossings.toml loop``, core
       extracted).
     - rows loop_pm and loop_gm at every corner and at the crossings
       (``make corners``).
   * - B3
     - A copy of the boost's two output mirrors, 30 samples at
       ss_3v0_m40: gains of 22.8 (30% sigma) down and 36.7 (36% sigma)
       up at 0.3 uA, against the drawn 13.5 and 12.5 that the comments
       gave.
     - misleads
     - The comments give the measured gains and why the small units were
       kept (P4). The spread is judged through the load rows with
       mismatch.
     - rows load_release_mismatch and load_rise_mismatch. The mirror
       copy was run in the review only.
   * - B4
     - 5 mA edges of 100 ns from and to no load, which the datasheet
       allows, miss the load rows' limits, while every load row holds
       1 mA. From no load the gate sits 0.75 V below vdd and the rise
       dips before the pull-down moves it. A rise 200 ns after a release
       fell to 0.90 V.
     - misleads the host, damages the load's margin
     - None in this release. load_step takes the held current as a
       parameter. The datasheet states the figures from no load and
       that the load rows hold 1 mA, and the item is open in the list of
       pending rows. A gate pre-bias near conduction is the fix left to
       the load-transient mode.
     - ``signoff sim signoff/regulator.toml load_step --at iheld=0`` at
       the three corners, outside CI (datasheet section 3.1).
   * - B5
     - On a vdd ramp from 0 to 3.3 V in 1 us with en high, at
       ss_3v0_m40, vdd_ok rose at 2.51 V against the rising threshold of
       2.79 V. A 1 us ramp to 2.636 V, under the falling threshold, gave
       a 0.58 us pulse on vdd_ok. xc_lead, which makes up for the
       comparator's delay on a falling vdd, lifts tap as much on a
       rising one.
     - misleads, no row breaks
     - None in this release. The datasheet states that the thresholds
       hold for slow ramps and what a 1 us ramp does. The first wake
       with en already high on a 1 us ramp at ss_3v0_m40 gave ready
       3.85 us after en with vout at 1.198 V and no overshoot. A coupling
       that acts on falls alone is left to later work.
     - rows vdd_good_rise and vdd_good_fall at 20 mV/us; the fast ramps
       were run in the review only.

The review found the following sound, on the circuits before the
feed-forward capacitor. The detector held vdd_ok high through in-range vdd steps of
10 ns, 30 mV of ripple at 1 and 10 MHz inside its hysteresis, en toggled
low for 60 to 400 ns, and a dip to 24 mV above its falling threshold at
ss_wcs_3v0_85 with 5 mA, where vout stayed within 1.174 to 1.219 V.
Enabled 20 and 30 mV under the rising threshold it gave no pulse on
vdd_ok, at ss_3v0_m40 and ss_wcs_3v0_85. dc_out with 20 samples at
ss_wcs_3v0_85 kept both boost mirror inputs at 0.142 V or less at rest.
Two observations were not counted as faults. The rising threshold's
sigma at ss_3v0_m40 grew from 10.9 mV (9 samples of the detector before
the change) to 32.9 mV (row vdd_good_rise_mismatch), which still holds
its limit, and the cause was not traced. The wake at ss_3v0_m40 still
fell from 0.675 to 0.629 V before its approach (S7). With the feed-forward
capacitor of B2 the fall is from 0.740 to 0.650 V (``make sim
CORNER=ss_3v0_m40``, core extracted), and it is left to the fast-wake work, which
replaces the soft start. Not run in the
review: boost_loop with mismatch or at the crossings,
load_step with mismatch at the other crossings, psrr and ipd with
mismatch, the detector's fast ramps at other corners, and a load step
during the wake.

1.7 Review of the fast wake
==========================================================================

The wake was rebuilt for 1 us. bias_en and amp_en follow en through one
gate, and only the release is counted after the synchroniser. The soft
start charges vref_ss with a constant current, copies of that current
carry the ramp's share of Cc and of Cout, a comparator ends the ramp just
under vref and a latch then closes a 5.2 kOhm path from vref. Before the
release the pass gate waits at conduction on a replica, and the boost's
bias starts with bias_en. P1 and P2 come from the reading of the plan's
section on this change. W1 to W4 were reported by one reviewer who had no
part in the change. That reviewer read the specification, the plan and
the blocks and ran concrete cases at ss_3v0_m40 nominally, on the
commits before the gate preset and the two-cycle HOLD (release 0.35 us
after en at 20 MHz), with ea_core extracted and the other blocks from
their schematics. The failing-case figures are those of the review's
runs. The rows named in the test column are judged by ``signoff run
signoff/regulator.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P1
     - en to pass_en planned at 0.45 us needs 0.57 to 0.77 us when the
       bias and the amplifier wait for the synchroniser and for each
       other.
     - the 1 us wake does not add up
     - bias_en and amp_en rise with en. pass_en follows the synchroniser
       and a HOLD of two cycles, 0.25 us after en at 20 MHz, and the
       reference, the amplifier's bias and the gate preset settle in that
       time.
     - rows wake, wake_fast and wake_mismatch. The wake bench prints
       t_bias_us, t_amp_us and t_pass_us.
   * - P2
     - A 0.3 us ramp slews the loop, because Cc needs about 30 uA at
       4 V/us. The gate's fall from vdd adds 0.12 us, the boost fights
       the ramp, and a ramp current left on at the clamp lifts vout
       through vref's 1 kOhm.
     - the 1 us wake slews or overshoots
     - Copies of the ramp current supply Cc (into comp) and Cout (into
       vout), so the amplifier does not slew. The gate is preset at
       conduction. The boost's mirror inputs and fb_copy are held during
       the ramp. The latch cuts the ramp current before the landing path
       to vref closes, so no current flows into vref.
     - rows wake, wake_overshoot, wake_dip and function. Failure notes
       24 to 26.
   * - W1
     - The model bench at ss_3v0_m40 stopped with "Too few parameters for
       subcircuit type pass_stage", because ``benches/model/blocks.sp``
       kept the old ports, so model_wake gave no figure.
     - breaks model_wake at every corner
     - The block bench uses the new ports and times the ramp, and the
       model follows a linear ramp with a fitted lag (doc/model.rst).
     - row model_wake at the three corners.
   * - W2
     - The new row wake_dip was missed in every run, 11.8 mV at 1 mA and
       27.8 mV at ff_3v6_85, with 36.3 mV and 23.9 mV of overshoot at
       ff_3v6_85 with no load. The comparator trips while vout is still
       about 35 mV under its final value, and the ramp and both copies
       stop at once.
     - misses a project row, margin only against the specification
     - Not repaired. Twelve variants are in failure note 27, and none held
       10 mV at the three corners. The row is open in the list of
       pending rows with the sign-off figures.
     - row wake_dip at every corner.
   * - W3
     - The datasheet still gave BIAS, AMP and RELEASE of 12, 8 and 36
       cycles and a wake of 2.07 to 2.51 us.
     - misleads the host
     - The datasheet's wake section and tables were written again from
       the sign-off run.
     - read.
   * - W4
     - With the sequencer at 10 MHz, the bottom of the clock range,
       pass_en came 0.70 us after en and the wake took 1.094 us.
     - the 1 us wake holds over part of the clock range only
     - HOLD is two cycles, so pass_en comes 0.50 us after en at 10 MHz.
     - row wake_slow_clock, the wake at 10 MHz, every corner.

The review found these sound, nominally, at ss_3v0_m40. en dropped for
50 ns in HOLD and in the ramp, for 100 ns just after the trip and for
20 ns just before ready each gave a clean restart, with vout never above
its final value and ready after the 1% point. A vdd dip to 1.6 V or to
0 V with 1 us edges during the ramp stopped the release and ran it again
cleanly. A 5 mA step in 100 ns during the ramp, either way, left vout
within 1.2025 V. At 21 MHz ready came 174 ns after the 1% point at 1 mA
and 122 ns after it at 5 mA. With every enable held high from time 0, as
in the dc_out, iq, loop and psrr benches, the latch came up set and
vref_ss at 0.600 V at the three corners. A 5 mA step applied at the ready
edge from no load fell to 1.031 V, which is the open item of finding B4.
The review did not run mismatch samples, wake cases at tt_3v3_27, restarts
at ff_3v6_85, vdd dips with 50 ns edges, or the noise, psrr, loop and
load_step benches.

The gate preset, the kicks on the boost's bias and the two-cycle HOLD came
after that review, and a second reviewer who had no part in them ran
concrete cases on them (commit 485e650 and the three commits after it,
before the preset was cut to an eighth of the copy). That reviewer
measured the discharge switch's current with a probe in a copy of
pass_stage and ran nominal and mismatch cases at ff_3v6_85 with no load,
where the pass device is strongest. Its three faults are W5 to W7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W5
     - Wake at ff_3v6_85 with no load: the preset left the pass device
       carrying 131 to 142 uA into xdis and vout at 0.12 V at release,
       and vout peaked at 1.281 V nominally and at 1.262 to 1.326 V over
       six mismatch samples, one above the 1.32 V that the load rows
       allow the front end. vout reached 134 to 154 mV during HOLD.
     - margin only against the rows, one sample above the load's
       maximum
     - Only an eighth of the Cc copy runs before release, so the preset
       current is a few uA and vout is within 10 mV of vss at release
       (failure note 28).
     - rows wake_overshoot and ready_after_settle at no load and 1 mA,
       every corner, and ready_after_settle_mismatch, ten samples at
       ff_3v6_85 with no load.
   * - W6
     - In the same case ready rose before vout was within 1% in four of
       six mismatch samples, by 52 to 124 ns, and nominally after en low
       for 50 or 100 ns and after a vdd dip to 1.6 V, because vout swung
       low after the overshoot.
     - misleads the host
     - As W5, and ready's margin over the 1% point is now a figure of
       the wake bench. The first CI run still found ready 83 ns early in
       one of ten samples, and RELEASE was lengthened to 16 cycles
       (failure note 29).
     - rows ready_after_settle and ready_after_settle_mismatch. The
       restart and dip cases were run in the review only.
   * - W7
     - The datasheet in the reviewer's clone still gave the old sequence.
     - misleads the host
     - The clone predates the datasheet's rewrite (W3). No further change.
     - read.

The second review found these sound. With three mismatch samples each,
dc_out kept boost_down_v and boost_up_v at 0.080 to 0.140 V at
ss_3v0_m40 and ff_3v6_85 after the kicks. load_step at ss_3v0_m40 gave
1.2737 V and 1.114 V, with ring rows at 1.1994 and 1.1995 V. ipd at
ff_3v6_85 was 0.0054 uA from vdd. At 21 MHz with the shortest release
(pass_en 0.235 us after en, because vdd_ok frees the synchroniser 38 to
40 ns after en) the wake at ss_3v0_m40 was 0.587 to 0.689 us over three
samples and ready came at least 118 ns after the 1% point. It did not run
mismatch for the preset at ss_3v0_m40 and tt_3v3_27, a dip to 0 V,
load_step at ff_3v6_85, boost_loop, loop, psrr, noise, iq, or the 10 MHz
wake. The cut of the preset to an eighth of the copy came after this
review and was not reviewed.

1.8 Review of the large-capacitor mode
==========================================================================

The load-transient mode adds a variant of the macro, chosen by the deck
parameter large_cap = 1, with an output bank in its own block out_cap
(448 pF of cap_cmim on vout and 12.4 pF more Cc), the soft start's share of
both, larger power-down holds, and a sequencer build that waits 40 cycles
from pass_en to ready instead of 16. The vdd-good detector's lead now acts
on falls only. The class-AB fast path that the plan puts in front of the
gate was tried three times and not kept (failure notes 30 to 32), so the
dead-zone boost is still in pass_stage. R1 to R3 and T1 to T5 are the
findings of the review of the third landing and of the plan's section on
the mode. V1 to V5 were reported by one reviewer who had no part in the
variant, who read the specification, the plan and the blocks and ran
concrete cases at the worst corners on commit 45e9c34 (ea_core extracted,
the other blocks from their schematics). Figures named by a row come from
the clean-clone CI run of commit 2e7435e (``signoff run signoff/regulator.toml``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - 5 to 0 mA in 10 ns with 1 mA held reached 2.08 V at ss_3v0_m40 and
       rang down to about 1.0 V, and 0 to 5 mA in 10 ns dipped to 0.89 V.
     - damages the 1.2 V front end
     - Partly. The large-capacitor variant holds the release to
       1.397 to 1.420 V and the rise to 0.963 to 1.040 V (rows edge_release and
       edge_rise, open). The class-AB path that was to move the gate
       within 5 ns is not built (failure notes 30 to 32). load_step
       prints the base's 10 ns figures and the datasheet states them.
     - rows edge_release, edge_rise, edge_settle and their mismatch rows
       (open). load_step's release_peak_10ns_v and rise_dip_10ns_v.
   * - R2
     - On 100 ns edges vout moved in bursts about 40 ns apart while the
       boost engaged, and the boost held active peaked 12.4 to 13.4 dB.
     - a limit met by a limit cycle
     - Not repaired. The class-AB path that was to replace the boost is
       not built. The boost's own bench now shows that it gives 0.11 uA
       or less on a 30 mV step, because that error stays in its dead
       zone.
     - rows boost_peaking, boost_pull_up and boost_pull_down (open) and
       boost_standing (met).
   * - R3
     - On a 1 us vdd ramp vdd_ok rose at 2.51 V against 2.79 V, and a 1 us
       ramp that stopped under the falling threshold pulsed vdd_ok.
     - misleads the host
     - xc_lead joins tap only once good is up, and a gate capacitor from
       vdd to tap makes up the comparator's 75 ns delay on rises. ok now
       rises within -27 to +35 mV of the slow-ramp threshold and gives no
       pulse. With mismatch at ss_3v0_m40 the fast-ramp error spread from
       -68 to +21 mV over 10 samples (run on the first cut, before the slower
       xlead_off of failure note 33), two samples beyond 50 mV, because
       the comparator's delay and the slow threshold vary apart. No
       mismatch row holds it, and it is a listed miss.
     - rows vdd_good_fast_rise and vdd_good_stop_under. Planted fault
       vdd_good_lead (xc_lead tied to tap again) fails
       vdd_good_fast_rise at -338 to -498 mV.
   * - T1
     - The bank alone left the loop 24.7 degrees at tt_3v3_27 and 21.8 at
       ff_3v6_85 at no load.
     - breaks large_cap_pm
     - out_cap adds one 12.4 pF unit from vout to comp, 19.8 pF of Cc in
       all.
     - rows large_cap_pm (56.8 degrees at ff_3v6_85 with no load, the least) and loop_gm in both variants
       (21.8 dB in the variant and 14.0 dB in the base, the least).
   * - T2
     - With 20 pF of Cc the wake took 3.09 us at ss_3v0_m40, and vout was
       1.174 to 1.183 V when ready rose.
     - breaks large_cap_wake, ready before 1%
     - The variant keeps the 1 us sequence with a ramp 2.7 times longer
       and copies for the bank, and its sequencer build counts 40 cycles
       from pass_en to ready.
     - rows large_cap_wake (1.11 to 1.67 us), large_cap_function,
       large_cap_wake_mismatch, large_cap_ready_mismatch and
       large_cap_ready_slow_clock. The logic bench and the flow run both
       builds.
   * - T3
     - From no load a release leaves the bank to drain through the divider
       alone, 1.95 us for a 60 mV peak at ss_3v0_m40.
     - breaks edge_settle
     - Not repaired. The vout sink belongs to the class-AB path, which is
       not built. With no other load vout is still outside the band
       3.5 us after the release.
     - row edge_settle (open).
   * - T4
     - vout coupled straight onto class-AB gates gives under 20 uA within
       60 mV from 5 uA standing.
     - breaks edge_release and edge_rise, or iq
     - The path with a gain stage was built and dropped. Its stages rest
       at 0.75 uA and need tens of ns to swing their outputs, so a path
       strong enough to matter rang, and one weak enough to be stable gave
       2 to 7 uA at 30 mV and upset the wake (failure notes 30 and 32).
     - the path's own bench was run in scratch form and is not kept. The
       boost's bench, boost_drive, runs the same test on what remains.
   * - T5
     - A bleeder or a gate clamp costs iq and does little.
     - budget error
     - Neither was added.
     - rows iq and iq_mismatch.
   * - V1
     - Variant, 5 mA at ss_3v0_m40, en low for 50 ns only: bias_en and
       amp_en rise again while the discharge is still emptying the bank
       at 15 V/us, both comp holds let go, and the 19.8 pF of Cc pulls
       comp to -0.339 V for 47 ns (base -0.108 V). The wake that follows
       is normal.
     - forward-biases n+ junctions on comp
     - Not repaired. Halving out_cap's discharge switch made it worse
       (-0.50 V), because more of vout's fall then comes after the
       release. A hold on comp until pass_en would also move the gate
       preset, and a minimum off time would need the clock while en is
       low. The item is open in the list of pending rows.
     - the reviewer's deck (en low from 3.0 to 3.05 us) and the rerun
       with the smaller switch. No row holds it.
   * - V2
     - Variant, ss_3v0_m40, 1 mA held, 10 ns edges at 1.0 and 1.9 us,
       before ready: after the release vout rings at about 5.5 MHz, ready
       rises at 2.454 us with vout at 1.1926 V, and vout then leaves the
       1% band for 30 ns.
     - misleads the host
     - None. ready is a count, and the receiver loads the regulator only
       at ready. The datasheet's host conditions say so.
     - the reviewer's deck. No row holds it.
   * - V3
     - Variant at 10 MHz: ready is due 4.7 us after en, after the wake
       bench's 4.5 us run, so no figure was measured.
     - an unchecked corner of the clock range
     - The wake bench runs the variant to 40 clock periods past 2.5 us,
       and a row holds ready after the 1% point at 10 MHz.
     - row large_cap_ready_slow_clock.
   * - V4
     - Power-down at full load, both variants: the boost's mirror inputs
       fall to -0.60 V for about 1 ns at ff_3v6_85 (the bias_en fall
       kicks sink_ref through xkick_sink), fb_copy to -0.46 V for 48 ns
       (vout's fall through xcopy_cap), and rep_a in the cascode bias to
       -0.46 V at ss_3v0_m40.
     - short substrate injection
     - fb_copy is now joined to fb while pass_en is low (xpark_copy). The
       mirror inputs and rep_a are not repaired.
     - the reviewer's decks. No row holds it, because ipd releases its
       load before the power-down.
   * - V5
     - Variant, 100 ns rise from no load at ff_3v6_85: 1.058 V, then four
       swings of about 110 ns outside the 1% band. The release peaks at
       1.291 V and settles in 2.24 us.
     - a limit missed and a ring
     - Not repaired, as for the base's no-load rows (B4). The datasheet
       gives the variant's 100 ns figures.
     - ``signoff sim signoff/regulator.toml load_step --at large_cap=1
       --at iheld=0``. No row holds the variant.
   * - D1
     - 100 pF on vout: no-load loop_pm 39.2 and 43.6 degrees at ff_3v6_85
       and tt_3v3_27; rst_n low leaves vdd_good on.
     - misleads the host
     - Datasheet sections 3.1, 5.2, 6 say so.
     - loop deck with 100 pF on 8f3eada, core extracted.

The reviewer also ran these and found them sound, on the same commit. The
loop at ff_3v6_85 with no load had 56.8 degrees and 21.8 dB. The wake with
no load at ff_3v6_85 reached 1% in 1.03 us at 20 MHz with 1.7 mV of
overshoot and no ring, and ready came 1.22 us after the 1% point. The wake
at ss_3v0_m40 with 1 mA took 1.66 us nominally and 1.43 to 1.68 us in two
mismatch samples, with ready at least 0.57 us after the 1% point. In
power-down at full load the current from vdd was 8.3 nA at ff_3v6_85 and
2.2 nA at ss_3v0_m40, vout fell to 12 mV within 76 and 92 ns, and comp
stayed above -0.032 V. A vdd dip to 0 V or 1.6 V with no load at
ss_3v0_m40 peaked at 1.2006 V and returned within 0.53 mV. en raised again
after 100 ns with no load at ff_3v6_85 left comp at -0.128 V and the next
wake normal. The reviewer did not run the load_edge rows, psrr, iq,
dc_out or noise in the variant, the loop at ss_3v0_m40, tt_3v3_27 or
5 mA, vdd_dip with a load, any case at tt_3v3_27, or mismatch on the hand
decks. With fb_copy now held in power-down (V4), the power-down deck at
ff_3v6_85 in the base gives fb_copy -0.235 V instead of -0.457 V, run
once here.
