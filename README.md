# buttress-ldo

buttress-ldo is a 1.2 V, 5 mA low-dropout regulator hard macro for IHP
SG13G2 that wakes to within 1% of its final output in under 1 us. It supplies the
transimpedance front end of a burst-mode optical receiver, which is powered
down between bursts. It runs from 3.0 to 3.6 V over -40 to 85 C with sg13_hv
devices, and has no trim.

The error amplifier is a PMOS-input folded cascode sized by the gm/Id method.
The loop is compensated by a capacitor from vout into the amplifier's
folding node (cascode compensation), so the pass gate carries no capacitor
to vout and follows vdd. The bias and the amplifier start with the enable,
and a clocked sequencer releases the pass gate two cycles after it has
synchronised the enable. A soft start then charges the amplifier's
reference input as a linear ramp that ends on vref, and copies of the ramp
current supply the ramp's share of the compensation and output
capacitors, so the loop tracks the ramp without slewing.

## 1 Block diagram

The sequencer and the input side of each level shifter are on dvdd, and
every other block is on vdd.

```
 dvdd                         vdd (3.0 to 3.6 V)
 +----------+  level_up  +----------+ iref 10 uA +------------------------+
 | wake_seq |--bias_en-->| ref_beta |----------->| ea_core                |
 | d_cosim  |--amp_en--->+----------+            |  bias_cascode, ea_fc   |
 | 20 MHz   |                 | iramp 3 uA       |  inp=vref_ss inn=fb    |
 |          |--pass_en---+    v                  +--out(gate)---comp------+
 |          |<-en, rst_n |  +------------+             |          ^
 |          |--> ready   +->| soft_start |--Cc copy--------------->+
 |          |     vref ---->| ramp       |--vref_ss    v          |
 |          |               +------------+   +--------------------|----+
 |          |                 Cout copy ---->| pass_stage: pass PMOS,  |
 |          |                                | gate damping, divider,  |--> vout
 |          |  level_down  +----------+      | Cc vout->comp, Cout,    |
 |          |<--vdd_ok-----| vdd_good |<-en  | load-edge boost         |
 +----------+              +----------+      +-------------------------+
```

bias_en and amp_en follow en and rst_n through one gate of the sequencer.
pass_en follows two clock cycles after the synchroniser, and until then
the soft start's Cc copy pulls the gate down onto a replica of half the
pass device, so the gate waits at conduction. At pass_en the soft start
charges vref_ss with 3 uA (iramp) into 0.94 pF, a comparator ends the
ramp just under vref, and a latch then joins vref_ss to vref through
5.2 kOhm.

ref_beta also sends 1 uA (ibst) to the load-edge boost in pass_stage. The
boost is a dead-zone pair that compares vref_ss with a copy of fb, which
vout drives through 0.5 pF. It stays off at rest and drives the gate
through mirrors drawn 13.5:1 and 12.5:1 when vout moves fast, so a 100 ns
load edge is corrected faster than the amplifier's 20 uA output can slew
the gate.

vdd_good compares a divided vdd with vref while en is high and drives
vdd_ok low below its threshold, which clears the sequencer's counted
states as en does. A supply dip with the regulator enabled therefore runs
the release again, soft start included, once vdd is back.

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file.
`ldo.sp` joins the analog blocks and `ldo_top.sp` adds the sequencer
(`rtl/wake_seq.sv`, run in ngspice's d_cosim under Icarus).

## 2 Results

The table gives the worst figure of each row over the corners that the row
names, with the corner where it occurs. The figures come from
`signoff run signoff/regulator.toml` in the clean-clone CI run of commit
2e7435e. That run ended SIGNOFF FAIL only because model_wake gave no figure
(the model bench did not read out_cap). The next commit adds out_cap to
that bench's cell list and regenerates one fault patch, and its CI run is
given in section 3. Every
other failing row is on `signoff/pending`. `signoff run
signoff/ea_core.toml` ends SIGNOFF PASS. Every bench simulates the error
amplifier core as extracted from its layout and the other blocks from their
schematics. The corners are tt_3v3_27, ss_3v0_m40 and ff_3v6_85. The
datasheet (`doc/datasheet.rst`) gives the least, typical and greatest
figures.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| vout, 0 and 5 mA, mean +- 3 sigma of 20 samples | 1.164 to 1.236 V | 1.1859 to 1.2117 V | ff_3v6_85 | extracted core |
| iq, no load | at most 120 uA | 103.8 uA | tt_3v3_27 | extracted core |
| ipd, power-down | at most 1 uA | 0.0054 uA | ff_3v6_85 | extracted core |
| wake, 1 mA, sequencer acting | at most 3 us | 0.626 us | ss_3v0_m40 | extracted core |
| loop_pm at the amplifier input, 0 and 5 mA | at least 45 deg | 59.5 deg | ff_3v6_85, 0 mA | extracted core |
| psrr at 10 kHz, 1 mA | at least 40 dB | 77.1 dB | ff_3v6_85 | extracted core |
| ea_gain | at least 60 dB | 80.7 dB | ff_3v6_85 | extracted core |
| function_typical, vout at ready | 1.164 to 1.236 V | 1.199 V | tt_3v3_27 | extracted core |
| function, vout at ready | 1.164 to 1.236 V | 1.1985 V | ss_3v0_m40 | extracted core |
| ref_start | at most 1 us | 0.48 us | ss_3v0_m40 | schematic |
| model_wake, model against transistors | at most 15% | 12.6% (CI run of 3c78f91) | tt_3v3_27 | model |
| logic_bench, failures, both builds | 0 | 0 | (RTL) | RTL and model |
| logic_reset, unknown outputs, both builds | 0 | 0 | (RTL) | RTL |
| flow_violations, routing, both builds | 0 | 0 | (flow) | OpenROAD flow |
| flow_setup_slack, flow_hold_slack, both builds | at least 0 ns | 19.1 ns, 0.10 ns | slow and fast libraries | OpenROAD flow |
| edge_release, 10 ns, large_cap = 1 | at most 1.26 V | 1.420 V, open | ss_3v0_m40, no load | extracted core |
| edge_rise, 10 ns, large_cap = 1 | at least 1.14 V | 0.963 V, open | ff_3v6_85, no load | extracted core |
| edge_settle, large_cap = 1 | at most 1 us | 3.5 us, open (0.450 us with 1 mA held) | no load | extracted core |
| edge_release_mismatch, edge_rise_mismatch, 10 samples | at most 1.26 V, at least 1.14 V | 1.429 V, 0.959 V, open | ss_3v0_m40, ff_3v6_85 | extracted core |
| large_cap_pm, 0 and 5 mA | at least 45 deg | 56.8 deg | ff_3v6_85, 0 mA | extracted core |
| large_cap_wake, 1 mA | at most 3 us | 1.666 us | ss_3v0_m40 | extracted core |
| large_cap_function, vout at ready | 1.164 to 1.236 V | 1.1976 V | ss_3v0_m40 | extracted core |
| large_cap_psrr at 10 kHz, 1 mA | at least 40 dB | 70.8 dB | ff_3v6_85 | extracted core |
| iq_mismatch, mean + 3 sigma of 20 samples (project row) | at most 120 uA | 110.0 uA | tt_3v3_27 | extracted core |
| wake_mismatch, 10 samples (project row) | at most 1 us | 0.722 us | ss_3v0_m40 | extracted core |
| wake_fast, 1 mA (project row) | at most 1 us | 0.626 us | ss_3v0_m40 | extracted core |
| wake_slow_clock, sequencer at 10 MHz (project row) | at most 1 us | 0.749 us | ss_3v0_m40 | extracted core |
| wake_dip, fall of vout during the rise (project row) | at most 10 mV | 40.3 mV, open | ff_3v6_85 | extracted core |
| wake_overshoot, no load and 1 mA (project row) | at most 120 mV | 60.5 mV | ff_3v6_85, no load | extracted core |
| ready_after_settle, no load and 1 mA (project row) | at least 0 us | 0.275 us | ff_3v6_85, no load | extracted core |
| ready_after_settle_mismatch, 10 samples, no load (project row) | at least 0 us | 0.114 us | ff_3v6_85 | extracted core |
| loop_gm (project row) | at least 10 dB | 14.0 dB | ff_3v6_85, 5 mA | extracted core |
| large_cap_gm, large_cap_overshoot, large_cap_ready (project rows) | at least 10 dB, at most 120 mV, at least 0 us | 21.8 dB, 1.68 mV, 0.585 us | ff_3v6_85, ss_3v0_m40 | extracted core |
| large_cap_wake_mismatch, large_cap_ready_mismatch, 10 samples (project rows) | at most 3 us, at least 0 us | 1.822 us, 0.429 us | ss_3v0_m40 | extracted core |
| large_cap_ready_slow_clock, 10 MHz (project row) | at least 0 us | 2.709 us | ss_3v0_m40 | extracted core |
| large_cap_ipd, large_cap_pd_comp_low, large_cap_pd_fold_low (project rows) | at most 1 uA, at least -0.3 V | 0.0058 uA, -0.020 V, -0.028 V | ff_3v6_85 | extracted core |
| powerup_ramp, powerup_nodvdd (project rows) | at most 0.3 V | 0.4 mV | ff_3v6_85 | schematic |
| ea_gain_mismatch, 10 samples (project row) | at least 60 dB | 79.7 dB | ff_3v6_85 | extracted core |
| ref_ramp_start, 10 us vdd ramp (project row) | at most 8.3 us | 5.94 us | ss_3v0_m40 | schematic |
| pd_comp_low, pd_fold_low (project rows) | at least -0.3 V | -0.019 V, -0.031 V | ff_3v6_85 | extracted core |
| boost_down_rest, boost_up_rest, 20 samples (project rows) | at most 0.3 V | 0.144 V, 0.144 V | ff_3v6_85 | extracted core |
| boost_standing, boost alone, 10 samples (project row) | at most 5 uA | 3.91 uA | ff_3v6_85 | schematic |
| boost_pull_up, boost_pull_down, 30 mV steps, 10 samples (project rows) | at least 150 uA | 0.0001 uA, 0.0006 uA, open | ss_3v0_m40 | schematic |
| load_release, 5 to 0 mA in 100 ns, no load and 1 mA held (project row) | at most 1.32 V | 1.351 V, open (1.288 V with 1 mA) | ff_3v6_85, no load | extracted core |
| load_rise, 0 to 5 mA in 100 ns, no load and 1 mA held (project row) | at least 1.08 V | 1.007 V, open (1.113 V with 1 mA) | ff_3v6_85, no load | extracted core |
| load_release_mismatch, load_rise_mismatch, 20 samples (project rows) | at most 1.32 V, at least 1.08 V | 1.350 V, 1.022 V, open (met with 1 mA) | ss_3v0_m40, no load | extracted core |
| load_release_ring, load_rise_ring (project rows) | at least 1.19 V, at most 1.21 V | 1.1994 V, 1.1995 V | every corner | extracted core |
| boost_peaking, boost held active (project row) | at most 6 dB | 14.0 dB, open | tt_3v3_27 | extracted core |
| vdd_dip_peak, vdd to 0 V or 1.6 V and back in 1 us (project row) | at most 1.32 V | 1.299 V | ff_3v6_85, to 0 V | extracted core |
| vdd_dip_return (project row) | 1.164 to 1.236 V | 1.1995 V | every corner | extracted core |
| vdd_good_rise, vdd_good_fall (project rows) | at most 2.95 V, at least 2.3 V | 2.792 V, 2.439 V | ss_3v0_m40, ff_3v6_85 | schematic |
| vdd_good_rise_mismatch, mean + 3 sigma of 10 samples (project row) | at most 2.98 V | 2.840 V | ss_3v0_m40 | schematic |
| vdd_good_hysteresis, vdd_good_start (project rows) | at least 50 mV, at most 100 ns | 126 mV, 36 ns | ss_3v0_m40, ff_3v6_85 | schematic |
| vdd_good_fast_rise, 1 us ramp (project row) | -50 to +50 mV | +34.8 mV | ff_3v6_85 | schematic |
| vdd_good_stop_under, pulses (project row) | 0 | 0 | every corner | schematic |
| wake_stretch (stretch) | at most 1 us | 0.626 us, met | ss_3v0_m40 | extracted core |
| ea_ugbw into 5 pF (stretch) | at least 3 MHz | 5.51 MHz | ss_3v0_m40 | extracted core |

The base macro wakes in 0.39 to 0.63 us over the three corners at 20 MHz,
and the large-capacitor variant (large_cap = 1, 448 pF more on vout) in
1.11 to 1.67 us, with ready 2.0 us after pass_en. vout falls back by 14 to
40 mV when the soft start's ramp ends in the base, which misses the
project's 10 mV row wake_dip (failure note 27). The class-AB fast path that
was to hold 10 ns load edges and 100 ns edges from no load was tried three
times and not kept (failure notes 30 to 32), so the edge rows of the
variant, the base's 100 ns rows with no other load and the boost's own
rows are open, each with its reason in `signoff/pending`. The list also
holds a power-down case of the variant found in review (design review,
V1), the drawing of pass_stage, ref_beta and out_cap, and the CI time.

The five planted faults are each caught: discharge_polarity (a swapped
discharge gate, caught by iq), ramp_capacitor (the soft start's ramp
capacitor drawn four times too large, which also moves the model's wake,
caught by wake_fast), sync_skip (the sequencer taking en from the first
synchroniser stage, caught by logic_bench), vdd_good_lead (the detector's
lead capacitor tied straight to its tap, caught by vdd_good_fast_rise) and
mirror_drain (a top mirror device drawn onto the wrong drain in the layout,
caught by LVS in `signoff/ea_core.toml`).

## 3 Use

The project needs the machine's ngspice 45, Icarus Verilog, Yosys with
read_slang, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command
`signoff`. Python needs numpy, matplotlib, pytest and klayout
(`requirements.txt`).

Run the whole regulator, sequencer included, at one corner:

    make sim CORNER=ss_3v0_m40

Run the tests and the sign-off as CI does:

    bash .ci/run

`signoff run signoff/regulator.toml` judges every row at every corner. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

`make corners` runs the regulator's benches at the three locked corners
and at ten crossings of the supply, temperature and process ranges
(`review/crossings.toml`, not run by CI), and prints the table that
`doc/corners.rst` holds.

The other targets are listed in the next table. None of them is run by CI
except through `make test` and `signoff run`.

| Target | What it does | Time |
|---|---|---|
| `make rtl` | the Icarus image of the sequencer for d_cosim | seconds |
| `make test` | synthesis check of the RTL and the pytest suite | 7 s |
| `make gmid` | gm/Id curves of the sg13_hv devices and the pass device table, plots in `doc/img/` | 2 s |
| `make sim CORNER=...` | the sequenced wake at one corner, at 20 and at 10 MHz, and the 20 MHz plot in `build/wake_CORNER.png`; it draws the plot and then exits with signoff's status, so it fails while wake_dip is open | 3 min |
| `make model-check CORNER=...` | the real-number model against the transistor wake at one corner, both wake times and the error | 3 min 19 s |
| `make model-params` | the model's parameter files in `tests/cases/model/`, which the logic bench reads | 8 min |
| `make logic-bench`, `make reset-test` | the self-checking sequencer bench around the model, and the reset test | seconds |
| `make flow` | the sequencer through the stock OpenROAD flow, with its violations and slack | not timed |
| `make sweeps` | supply and load sweeps at the three corners, tables and plots in `doc/sweeps/` | 13 s |
| `make corners` | the benches at the locked corners and ten crossings, table in `doc/corners.rst` | 18 min |
| `make datasheet-plots` | the datasheet's curves in `doc/img/` | 1 min 27 s |
| `make datasheet-table` | the datasheet's characteristics table from the last `make signoff` | under 1 s |
| `make signoff` | `signoff run signoff/regulator.toml`, every row, mismatch samples and planted faults | 32 min |

The times are wall-clock times on 8 cores after `make layout`, which
every target that simulates the regulator runs first. `make corners`,
`make sim` and `make model-params` were timed while other simulations shared the cores, so
alone they take less. `bash .ci/run` took 35 min 49 s on a clean clone of
commit 2e7435e with an empty HOME, of which the regulator's rows took
31 min 39 s, and 33 min 46 s on commit 3c78f91, which ended SIGNOFF OPEN
with every failing row on the pending list (regulator rows 29 min 48 s).
The same run on commit 89b608e, with the same benches, took 71 min 35 s
(regulator rows 58 min 32 s, faults 4 min 47 s) and also ended SIGNOFF
OPEN; why it took twice as long was not looked into. Either is over the
30 minutes the project allows, and the item is open in `signoff/pending`. The wake bench (48 runs, the variant's runs
4 to 5.5 us long), load_step (46 runs) and load_edge (26 runs) take most
of it.

The error amplifier core is drawn by `layout/ea_core.py`, a KLayout script
that places the kit's SG13_dev cells and wires them. `make layout` writes
`build/gds/ea_core.gds` and the picture `doc/img/ea_core_layout.png`.
`make extract` then signs the core off on its own through
`signoff/ea_core.toml` (DRC, LVS, extraction, and the gain and unity-gain
bandwidth of the extracted core at every corner) and prints those figures.
The regulator's benches simulate the same extracted core.

The kit's latch-up rule LU.b and its wide-metal spacing rules (M1.e, M2.e to
M5.e, M1.f to M5.f and TM2.bR) are also measured on the drawn core by the
project's own script, `scripts/layout_rules.py`, which CI runs:

    make layout-rules

The script runs under python3 or `$PYTHON_EXE` alike, because both import the
machine's klayout module. It prints one count per rule, exits with 1 when
a count is not zero, and exits with 2 when the file is missing or unreadable,
when the top cell is missing or ambiguous, or when no layer it reads holds a
shape. In two cases it flags what the kit's KLayout deck lets pass. An N+
area fails LU.b when any part of it lies more than 20 um from a substrate
tie, measured as a true distance, and two wide lines facing each other
across a short space are flagged, not only a wide line beside a narrow one.

## 4 Documents

`doc/datasheet.rst` is the macro's datasheet. `doc/design_review.rst` keeps
the review of the plan, of the first landing and of the blocks added
since, with the test that covers each finding. `doc/corners.rst` holds the
figures at the review corners, and `doc/sweeps/` the supply and load
sweeps. `doc/model.rst` describes the real-number model. `doc/failures.rst`
keeps each design failure met, with its cause and fix.
