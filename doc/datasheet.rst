buttress-ldo datasheet
======================

1.2 V, 5 mA low-dropout regulator macro for IHP SG13G2, with a sequenced
wake within 1 us

1 Description
-------------

buttress-ldo regulates a 3.0 to 3.6 V supply down to 1.2 V for the
transimpedance front end of a burst-mode optical receiver, which is
powered down between bursts. It delivers 0 to 5 mA, wakes to within 1% of
its final output in under 1 us from its enable, and draws a few nA from
vdd while it is off. It has no trim. The 0.6 V reference and the 20 MHz
sequencer clock come from the host.

The error amplifier is a PMOS-input folded cascode sized by the gm/Id
method. Its loop is compensated by a capacitor from vout into the
amplifier's folding node, so the pass gate carries no capacitor to vout.
The bias and the amplifier start with en. A clocked sequencer on the 1.2 V
supply dvdd releases the pass gate two clock cycles after it has
synchronised en, and a soft start then charges the amplifier's reference
input as a linear ramp that ends on vref. Copies of the ramp current carry
the ramp's share of the compensation and output capacitors, so the loop
tracks the ramp without slewing. A load-edge boost drives the pass gate
while vout moves fast, and a vdd-good detector restarts the release after
a supply dip. A second variant of the macro (large_cap = 1) adds a 448 pF
output bank for faster load edges (section 5.4).

The block diagram below shows the blocks and their supplies. The sequencer
and the input side of each level shifter are on dvdd, and every other
block is on vdd.

::

   dvdd                             vdd (3.0 to 3.6 V)
   +------------+  level_up  +----------+ iref 10 uA  +----------------------+
   | wake_seq   |--bias_en-->| ref_beta |------------>| ea_core              |
   | clk 20 MHz |--amp_en--->+----------+             |  bias_cascode, ea_fc |
   |            |                 | iramp 3 uA        +--gate------comp------+
   | bias_en,   |--pass_en---+    v                      |          ^
   | amp_en     |            |  +------------+ Cc copy   |          |
   | follow en  |            +->| soft_start |--------------------->+
   |            |    vref ----->|  ramp      |--vref_ss to ea_core  |
   |            |--> ready      +------------+--Cout copy--+        |
   |            |<-- en, rst_n                             v        |
   |            |                                     +------------------+
   |            |                                     | pass_stage       |--> vout
   |            |<-- vdd_ok  level_down  +----------+ | pass, divider,   |
   |            |<-----------------------| vdd_good | | Cc, Cout, boost  |
   +------------+                        +----------+ +------------------+
                                  en (level_up), vref

2 Pins
------

The macro has the pins in the next table.

======  =========  ==============  ==================================================
Pin     Direction  Level           Function
======  =========  ==============  ==================================================
vdd     supply     3.0 to 3.6 V    input supply of every analog block
vss     ground     0 V             common ground
dvdd    supply     1.08 to 1.32 V  sequencer, input cells and level-shifter inputs
vref    input      0.6 V           reference from the host, also the vdd-good
                                   detector's reference
clk     input      dvdd            sequencer clock
rst_n   input      dvdd            asynchronous reset, active low
en      input      dvdd            regulator enable, asynchronous to clk
ready   output     dvdd            wake sequence complete
vout    output     1.2 V           regulated output, 0 to 5 mA
======  =========  ==============  ==================================================

3 Operating conditions
----------------------

The regulator meets the characteristics of section 4 over the conditions
in the next table.

=================================  ============  ==========  ===========
Condition                          Min           Typ         Max
=================================  ============  ==========  ===========
vdd                                3.0 V         3.3 V       3.6 V
dvdd                               1.08 V        1.2 V       1.32 V
Ambient temperature                -40 C         27 C        85 C
vref                               \-            0.600 V     \-
Load current                       0 mA          \-          5 mA
Load capacitance (besides the      \-            10 pF       10 pF
on-chip 50 pF)
clk frequency                      10 MHz        20 MHz      21 MHz
Load edge, 5 mA step               100 ns        \-          \-
=================================  ============  ==========  ===========

3.1 Host conditions
~~~~~~~~~~~~~~~~~~~

The host must keep to the following, because the macro has no way to
check them.

- dvdd is present whenever vdd is. With dvdd at 0 V and vdd up, the level
  shifters hold every enable low (rows powerup_nodvdd and powerup_ramp),
  but the regulator cannot be enabled.
- en is held low until vdd is in range at power-up. An early en is
  tolerated, because the vdd-good detector holds the sequencer in OFF
  below its rising threshold. On a 1 us ramp from 0 to 3.3 V with en
  already high, vdd_ok rises within 35 mV of the slow-ramp threshold at
  the three sign-off corners, and a 1 us ramp that stops 50 mV under the
  falling threshold gives no pulse on vdd_ok (rows vdd_good_fast_rise and
  vdd_good_stop_under in the clean-clone CI run of 89b608e, transistors,
  schematic, section 5.3).
- vref is present at 0.6 V whenever en is high, because the vdd-good
  detector compares vdd against it.
- The clock stays within 10 to 21 MHz. ready is counted in clock
  cycles, not measured, and over that range it rises only after vout is
  within 1% of its final value at the slowest corner. The wake stays
  within 1 us down to 10 MHz. The clock may stop
  while en is low, since en clears the sequencer without a clock.
- Load steps of 5 mA take 100 ns or longer, with at least 1 mA held, in
  both variants, and no load edge comes before ready. The 60 pF of the
  base variant cannot absorb a 10 ns edge, and vout then reaches 1.87 to
  2.20 V on release and 0.72 to 0.89 V on rise over the three sign-off
  corners with or without 1 mA held (load_step's release_peak_10ns_v and
  rise_dip_10ns_v in the clean-clone CI run of 89b608e, transistors, core
  extracted, as are the 100 ns figures of this item). With no other load a
  100 ns edge misses the load rows' 1.08 to 1.32 V in both variants. In the base the release peaks at up to
  1.351 V and the rise dips to 1.007 V at ff_3v6_85 (rows load_release and
  load_rise, open, design review B4). ready is a count of clock cycles, so
  a load edge during the wake can leave vout outside the 1% band after
  ready has risen (design review V2).
- vout carries at most 10 pF besides the on-chip 50 pF. With 100 pF the
  loop phase margin at no load falls below 45 degrees (design review D1).
- vdd falls and returns no faster than 1 us, the case that the vdd_dip
  bench holds. A dip with 50 ns edges can pass the vdd-good detector
  unseen and lift vout to 1.34 V (review finding V3).

4 Electrical characteristics
----------------------------

The next table gives each characteristic as its least, typical and
greatest figure over the three sign-off corners (tt_3v3_27, ss_3v0_m40 and
ff_3v6_85), with the typical figure from tt_3v3_27. It is generated by
``make datasheet-table`` from the values of the run
``signoff run signoff/regulator.toml`` in the clean-clone CI run of
commit 89b608e. The source column says whether a figure comes from the
model, from transistor schematics, or from the drawn error amplifier core
extracted from its layout, which every bench that holds the amplifier
simulates.

.. include:: characteristics.rst

The specification sets the quiescent current at the typical corner, and
the table above gives it there with its mismatch spread (rows iq and
iq_mismatch). Over the corners it spreads as the next table shows, from
``make corners`` on commit ebdf719, with the sigma from the sign-off
run of the same commit, both with the core extracted.

=========================================  ===========
Quiescent current, no load                 Figure
=========================================  ===========
ss_3v0_m40                                 81.5 uA
ff_3v6_85                                  133.9 uA
Over the thirteen review corners           81.5 to 133.9 uA
tt_3v3_27, sigma of 20 mismatch samples    1.90 uA
=========================================  ===========

The supply and load sweeps of ``make sweeps`` (doc/sweeps, transistors,
core extracted, made for commit ccca7d6 and not made again since) give
the line and load regulation in the next table, over 3.0 to 3.6 V and 0 to
5 mA at the three corners.

========================  ===========  ================
Characteristic            Worst        Where
========================  ===========  ================
Line regulation           51 uV/V      ff_3v6_85, 5 mA
Load regulation           -9.0 uV/mA   ff_3v6_85
========================  ===========  ================

4.1 Noise
~~~~~~~~~

The output noise is an estimate from ngspice's .noise analysis of the
regulator with its enables held high, at 1 mA (bench noise, run by
``make datasheet-plots`` for commit ccca7d6 and not since, transistors,
core extracted). The reference is
taken as quiet, so the figures are the regulator's own. The clock and the
sequencer on dvdd are not in the estimate, because ngspice has no
periodic noise analysis. The bench also prints the noise density at
10 kHz at fb_copy, the boost's copy of fb (61 nV/rtHz at tt_3v3_27), and
at the vdd-good detector's tap (67 nV/rtHz). These are close to the
thermal noise of the rppd resistors that bias the two nodes, 230 kOhm
and about 250 kOhm, and neither node reaches vout at 10 kHz. The output
figures are in the next table.

=========================================  ===========  ===========
Figure                                     tt_3v3_27    ff_3v6_85
=========================================  ===========  ===========
Output noise density at 10 kHz             164 nV/rtHz  178 nV/rtHz
Integrated output noise, 10 Hz to 10 MHz   286 uV rms   310 uV rms
=========================================  ===========  ===========

5 Operation
-----------

5.1 Wake sequence
~~~~~~~~~~~~~~~~~

bias_en and amp_en follow en through one gate of the sequencer, so the
reference, the cascode bias and the amplifier start as soon as en rises.
en is synchronised by two flip-flops once vdd_ok is high, and the
sequencer then counts the states in the next table. Each enable passes a
level shifter into the vdd domain.

=======  ======  ========================  =============================================
State    Cycles  Enables                   Purpose
=======  ======  ========================  =============================================
OFF      \-      bias_en, amp_en with en   vout discharged, soft start cleared
HOLD     2       bias_en, amp_en           bias settles, pass gate waits at conduction
RELEASE  16      and pass_en               soft start ramps vout to 1.2 V
READY    \-      and ready                 regulating
=======  ======  ========================  =============================================

Before the release an eighth of the soft start's Cc copy already pulls the
amplifier's folding node down, and a replica of half the pass device takes
that pull, so the pass gate waits at conduction and vout is within 10 mV of
vss at release. At pass_en the soft start charges vref_ss with 3 uA from
ref_beta into 0.94 pF, and vout follows the ramp at twice its slope. The
ramp takes 87 ns at ff_3v6_85, 129 ns at tt_3v3_27 and 187 ns at
ss_3v0_m40 (ramp_s of the model's parameter files, ``make model-params``).
A comparator ends it just under vref, and a latch then joins vref_ss to
vref through 5.2 kOhm.

At 20 MHz pass_en comes 0.25 us after en and ready 1.05 us after en, and
at 10 MHz 0.50 us and 2.10 us. The wake to within 1% is given in the next
table (rows wake, wake_mismatch and wake_slow_clock, ``signoff run
signoff/regulator.toml`` on commit ebdf719, transistors with the sequencer
in d_cosim, core extracted). ready rises at least 0.28 us after the 1% point
at no load and 1 mA at the three corners, and at least 0.12 us after it in
ten mismatch samples at ff_3v6_85 with no load, where an overshoot drains
slowest (rows ready_after_settle and ready_after_settle_mismatch). At
21 MHz, the top of the clock range, ready comes about 50 ns earlier.

=====================================  ============  ============  ============
Wake to 1%, 1 mA                       ss_3v0_m40    tt_3v3_27     ff_3v6_85
=====================================  ============  ============  ============
20 MHz                                 0.627 us      0.511 us      0.395 us
20 MHz, 10 mismatch samples            0.49 to 0.75  not run       not run
                                       us
10 MHz                                 0.749 us      0.675 us      0.641 us
=====================================  ============  ============  ============

The wake curve below is the plot that ``make sim CORNER=ss_3v0_m40`` draws
(transistors with the sequencer in d_cosim, core extracted), committed as
doc/img/wake.png. vout is not monotonic in two places. About 100 ns after
en it rises to about 50 mV at 1 mA, and to 154 mV with no load at
ff_3v6_85, while the amplifier's bias starts and pulls the gate down,
and the discharge switch then brings it back before the release (failure
note 28). When the ramp ends, the ramp
current and its copies stop at once and vout falls back by 14.4 mV at
ss_3v0_m40, 24.4 mV at tt_3v3_27 and 40.3 mV at ff_3v6_85 before its final
approach (row wake_dip, open). With no load vout overshoots its final
value by 5.2, 27.1 and 60.5 mV at the same corners (row wake_overshoot;
both rows from the clean-clone CI run of 89b608e, core extracted),
because the pass device can only stop sourcing, and only the 15 uA
divider brings it back. This fall and overshoot are not repaired in this
release (failure notes 27 and 28).

.. image:: img/wake.png

5.2 Power-down
~~~~~~~~~~~~~~

en low clears the sequencer at once, without a clock, and takes bias_en
and amp_en low with it. The pass gate is then pulled to vdd, vout is
discharged to vss through a switch, the soft start is cleared and the
amplifier's internal nodes are held near vss. Only leakage flows from vdd
(section 4). rst_n low clears the sequencer in the same way, but the
vdd-good detector follows en alone and still draws 2.3 to 3.8 uA
(section 5.3), so power-down needs en low.

5.3 Supply dips
~~~~~~~~~~~~~~~

The vdd-good detector compares a divided vdd with vref while en is high.
Below its falling threshold it drives vdd_ok low, which clears the
sequencer's counted states as en does, while bias_en and amp_en stay with
en. pass_en falls, so vout is discharged and the soft start is cleared.
When vdd returns above the rising threshold the release runs again, soft
start included, so vout comes back without overshoot. The detector draws 3.0 uA from vdd while enabled at
tt_3v3_27 (2.3 to 3.8 uA over the three sign-off corners) and nothing
while en is low. A dip below
the falling threshold restarts the wake however short it is, so a 200 ns
dip to 2.5 V costs an outage of vout of about 1 us (review finding V4,
whose figure of 3 us was for the earlier wake sequence). With no load the
restarted wake overshoots like the first one, and vout peaks at 1.299 V at
ff_3v6_85 after a dip to 0 V (row vdd_dip_peak, 1.32 V, core extracted).
The detector's figures are in the next table (bench vdd_good, transistors,
schematic). Apart from the review finding's, the figures of this section
come from the clean-clone CI run of commit 89b608e (``signoff run
signoff/regulator.toml``).

==========================  ===========  ===========  ===========
Figure                      Min          Typ          Max
==========================  ===========  ===========  ===========
Falling threshold           2.44 V       2.55 V       2.67 V
Rising threshold            2.57 V       2.68 V       2.79 V
Start from en               31 ns        32 ns        36 ns
==========================  ===========  ===========  ===========

The thresholds are measured on a vdd ramp of 20 mV/us. With mismatch
the rising threshold at ss_3v0_m40 reaches 2.84 V at mean + 3 sigma of
10 samples (row vdd_good_rise_mismatch).

5.4 Large-capacitor variant
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The variant chosen by large_cap = 1 adds the block out_cap. It contains
36 cap_cmim units of 91 um on vout (448 pF in 0.298 mm2) and one more unit
from vout to comp (12.4 pF, 19.8 pF of Cc in all), which keeps the loop's
phase margin with the bank (design review, T1). Two more ramp capacitors
make the soft start's ramp 2.7 times longer, 200 copy units carry the
bank's share of the ramp into vout, and a trim returns the Cc copy's
excess to comp. The power-down hold on comp and the vout discharge are
made larger for the larger capacitors. The variant's sequencer build waits
40 cycles from pass_en to ready instead of 16 (2.0 us at 20 MHz, 4.0 us at
10 MHz), so that ready follows the 1% point of the slowest mismatch sample.

The next table gives the variant's figures over the three sign-off
corners. They come from the clean-clone CI run of commit 2e7435e
(``signoff run signoff/regulator.toml``, transistors with the sequencer in
d_cosim, core extracted, out_cap and the other blocks from their
schematics). With no other load the 10 ns edges settle only after more
than 3.5 us.

==================================================  ===============  ==============  ==========
Figure, large_cap = 1                               Worst            Corner          Limit
==================================================  ===============  ==============  ==========
Wake to 1%, 1 mA                                    1.666 us         ss_3v0_m40      3 us
Wake to 1%, 1 mA, 10 mismatch samples               1.42 to 1.82 us  ss_3v0_m40      3 us
vout when ready rises, 1 mA                         1.1976 V         ss_3v0_m40      1.164 V
ready after the 1% point, 10 samples                0.429 us         ss_3v0_m40      0 us
ready after the 1% point, 10 MHz                    2.709 us         ss_3v0_m40      0 us
Loop phase margin, no load, at the amplifier input  56.8 deg         ff_3v6_85       45 deg
Loop gain margin, no load                           21.8 dB          ff_3v6_85       10 dB
Supply rejection at 10 kHz, 1 mA                    70.8 dB          ff_3v6_85       40 dB
Power-down current                                  0.0058 uA        ff_3v6_85       1 uA
Peak vout, 10 ns release                            1.420 V, open    ss_3v0_m40      1.26 V
Lowest vout, 10 ns rise                             0.963 V, open    ff_3v6_85       1.14 V
Settling after a 10 ns edge, 1 mA held              0.450 us         ss_3v0_m40      1 us
==================================================  ===============  ==============  ==========

The 10 ns rows are open (rows edge_release, edge_rise and edge_settle with
their mismatch rows). The bank carries the 5 mA for about 25 ns, until
the loop has turned the pass device off, because the class-AB fast path
that was to move the gate within 5 ns is not built (failure notes 30 to
32). At tt_3v3_27 with 1 mA held the release then rings down to 1.12 V and
the rise overshoots to 1.25 V while the load-edge boost engages in bursts
(section 6). With no other load the bank drains through
the divider alone after a release, and vout is still outside the 1% band
3.5 us later. For 100 ns edges the variant is no better than the base.
With 1 mA held its release peaks at 1.285 V and its rise dips to 1.111 V
at tt_3v3_27, and with no other load its rise dips to 1.058 V at
ff_3v6_85 and rings for about 0.4 us (design review V5, single runs of
``signoff sim signoff/regulator.toml load_step --at large_cap=1``). When
en is raised again 50 ns after a power-down at full load, comp falls to
-0.34 V for 47 ns at ss_3v0_m40 (design review V1). A gap of 100 ns with
no load at ff_3v6_85 left comp at -0.13 V, and no shortest safe gap has
been established.

6 Typical curves
----------------

Each curve below is drawn by ``make datasheet-plots``
(scripts/datasheet_plots.py) from the loop, psrr, load_step and noise
benches at the three corners, on transistors with the core extracted.
The loop gain, supply rejection, load step and noise curves and the two
sweeps were made for commit ccca7d6 and not made again since.

Loop gain and phase at no load and at 5 mA. The loop is broken at the
amplifier input, so the local loop through Cc stays closed in these
curves, and its pole pair sets the gain margin at 5 mA.

.. image:: img/loop_gain.png

Supply rejection at 1 mA:

.. image:: img/psrr.png

Load step, 5 mA released and applied with 100 ns edges:

.. image:: img/load_step.png

Load edges of 10 and 100 ns in both variants at tt_3v3_27, 1 mA held. The
curve was drawn on commit 45e9c34 by the two commands for it in ``make
datasheet-plots`` (load_edge and load_step with large_cap = 0 and 1); the
other curves were not drawn again.

.. image:: img/load_edges.png

Output noise density at 1 mA (estimate from .noise):

.. image:: img/noise.png

Output against supply, and against load, from ``make sweeps``:

.. image:: sweeps/line.png

.. image:: sweeps/load.png

7 Layout
--------

The error amplifier with its cascode bias is drawn as one core, ea_core,
by ``layout/ea_core.py`` from the kit's PCells. The input pair and the
folding sinks are common-centroid with dummies and the top mirror is
interdigitated. The core passes the kit's DRC and LVS in
``signoff run signoff/ea_core.toml``, and its capacitance is extracted
and simulated in every regulator bench. The other blocks are not drawn
yet and are simulated from their schematics with estimated wire loads.

.. image:: img/ea_core_layout.png

8 Amplifier carried from a published design
-------------------------------------------

The error amplifier follows the folded-cascode design of "Course project
share: designing a folded-cascode amplifier by the gm/Id method" (sections
"Design specifications", "Current allocation", "Choosing L from gain" and
"Choosing W from current"), a 3 V amplifier in a 0.18 um process. The
changes made in carrying it to sg13_hv devices at 3.3 V are listed in the
next table.

=====================  ==================================  ==============================================
Item                   Published design                    Here, and why
=====================  ==================================  ==============================================
Devices                0.18 um MOS at 3 V                  sg13_hv_nmos and sg13_hv_pmos, the kit's
                                                           devices rated for 3.6 V
Supply                 3 V                                 3.0 to 3.6 V, the regulator's input range
Input pair             at 1.5 V common mode                PMOS pair at 0.6 V, because the reference sits
                                                           too near ground for an NMOS pair
L                      1.17 um, intrinsic gain above 200   1 um for the pair, mirror and cascodes, 4 um for
                                                           the folding sinks, from intrinsic gain of at
                                                           least 100 at gm/Id 10 on these devices
                                                           (make gmid), with the sink length also set by
                                                           offset
gm/Id                  11 pair, 9 sources, 10 elsewhere    11 to 12 pair, 9 sources, 10 elsewhere; 15 in
                                                           the top cascode for headroom
Top mirror             equal branches, 45 uA a side        1:2, so the output branch carries 20 uA and the
                                                           amplifier's Gm is 1.5 gm of the pair
Bias                   five mirrored bias voltages         wide-swing cascode bias from the 10 uA
                                                           reference, with the top cascode rebiased so the
                                                           mirror keeps its headroom when the pass gate
                                                           sits 0.5 V below vdd at no load
Load                   5 pF                                the pass gate and Cc of the regulator
Output shields         none                                nMOS shields above the output cascodes, which
                                                           take the drop when the gate is near vdd
=====================  ==================================  ==============================================

The published design's amplifier specification is set beside the figures
reached here in the next table, as context. It is not this macro's
specification. The figures here are for the extracted core, from the
clean-clone CI run of commit 89b608e, at the worst of the three corners
unless a row gives all three.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Published specification
     - Here
   * - DC gain
     - above 60 dB
     - 80.7 dB (ea_gain)
   * - Unity-gain frequency into 5 pF
     - above 5 MHz
     - 5.52 MHz (ea_ugbw)
   * - Phase margin
     - above 45 degrees
     - 83.3, 83.4 and 82.9 degrees at tt_3v3_27, ss_3v0_m40 and
       ff_3v6_85 (ea_ol, the amplifier alone into 5 pF)
   * - Supply current
     - under 100 uA
     - 71.8, 54.7 and 95.2 uA at the same corners (ea_ol, ea_core's
       supply)
   * - Reference current
     - 10 uA
     - 10 uA nominal from ref_beta

9 Verification
--------------

Every figure of this datasheet comes from a named run. The binding and
project rows are judged by ``signoff run signoff/regulator.toml`` at the
three corners, with fixed-seed mismatch where matching matters, and the
drawn core by ``signoff run signoff/ea_core.toml``. ``make corners``
repeats the benches at ten crossings of the ranges (doc/corners.rst), and
``make model-check`` compares the real-number model with the transistors.
Design failures met on the way are kept in doc/failures.rst and the review
findings with their tests in doc/design_review.rst.
