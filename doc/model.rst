Real-number model
=================

``model/ldo_model.sv`` is a real-number SystemVerilog model of buttress-ldo for
Icarus (``-g2012``). The sequencer's three enables drive it, as ``wake_seq``
drives the regulator, and it returns vout for a given supply and load. It
also returns the vdd-good detector's vdd_ok for the sequencer. Its
parameters come from simulations of the regulator's blocks at one corner,
and the model bench checks its wake against the transistors at that corner.

1 Operation
-----------

The static output is the reference scaled by the divider, plus the loop's
error at no load, the load regulation and the line regulation:

::

    vout = vref_v / divider_ratio + offset_v + load_reg_ohm * iload + line_gain * (vdd - vdd_v)

vout is 0 V while any enable is low. bias_en and amp_en rise with en, and
pass_en follows once wake_seq has synchronised en and counted its HOLD
cycles. From pass_en the soft start charges vref_ss with a constant current,
so the model's target rises linearly and reaches the static output ramp_s
later. The ramp starts at pass_en, or ref_start_s after bias_en if the
reference is later. vout follows the target through a first-order lag of
track_tau_s. The model steps every 1 ns, and within one step

::

    ramp   = min(1, max(0, (t - max(t_pass, t_bias + ref_start_s)) / ramp_s))
    vout  += (ramp * vout_static - vout) * (1 - exp(-1 ns / track_tau_s))

ramp_s is the time from pass_en until the soft start's comparator trips,
so a ramp capacitor drawn too large lengthens the model's wake by the same
factor. The transistors do not follow the ramp as a pure lag. vout leads it
a little while the copies of the ramp current charge Cc and Cout, stops
about 3% short at its end and then settles slowly. This was seen at
ss_3v0_m40 in a run of ``benches/model/blocks.sp`` by hand, with the blocks
as schematics and the extracted ea_core. track_tau_s
is therefore not read from the waveform's shape. It is the lag whose
lagged ramp comes within 1% at the same time after pass_en as fb does in
the block simulation (release_settle_s).

vdd_ok rises ok_start_s after en when vdd is above vdd_rise_v. It falls at
once when en falls or vdd drops below vdd_fall_v, and it rises at once when
vdd returns above vdd_rise_v with en high, because the detector is then
already biased. wake_seq only starts to synchronise en once vdd_ok is high,
so ok_start_s can delay pass_en by one clock period. bias_en does not wait
for vdd_ok.

The supply rejection is given by the function ``rejection_db(f_hz)``, in dB
and positive for attenuation. It uses line_gain at low frequency, a zero at
rejection_zero_hz and a pole pair at rejection_peak_hz with quality factor
rejection_q.

2 Ports
-------

The ports are listed in the table below.

=======  =========  =====  ====  ==================================
Port     Direction  Type   Unit  Function
=======  =========  =====  ====  ==================================
en       input      logic        host enable, starts the detector
bias_en  input      logic        reference enable from wake_seq
amp_en   input      logic        amplifier enable from wake_seq
pass_en  input      logic        pass device release and ramp start
vdd      input      real   V     supply
iload    input      real   A     load current
vout     output     real   V     regulated output
vdd_ok   output     logic        supply within range, to wake_seq
=======  =========  =====  ====  ==================================

3 Parameters
------------

The model reads its parameters at time 0 from the file named by the plusarg
``+model_params=FILE``. Each line holds ``name = value``, with spaces around the
``=``, and ``#`` starts a comment. A missing, repeated or unknown name, a line
that is not of that form, a ratio, time or frequency that is not positive,
and a falling threshold that is not below the rising one each
stop the run with ``$fatal``. A negative ref_start_s stops it too. The files for four corners
are committed in ``tests/cases/model/`` and are written again by
``make model-params``.

The parameters and the simulations they come from are listed below. The
block simulations (``benches/model/blocks.sp``) raise bias_en at 0.5 us and
pass_en at 0.75 us, the spacing of the wake bench at 20 MHz, and time every
figure from the dvdd edge of its enable.

=================  ====  =====================================================================================
Name               Unit  Source
=================  ====  =====================================================================================
vdd_v              V     supply of the corner's simulations
vref_v             V     reference at the amplifier input
divider_ratio            fb over vout, regulator at no load
offset_v           V     vout at no load less vref_v / divider_ratio
load_reg_ohm       V/A   vout at 5 mA less vout at no load, over 5 mA
line_gain                vout over vdd at 10 Hz, signed, 1 mA
ref_start_s        s     bias_en to half the final reference current (ref_beta)
ramp_s             s     pass_en to the end of the ramp, where ramp falls (ref_beta, soft_start, closed loop)
track_tau_s        s     lag that settles the ramp within 1% at release_settle_s (computed by the model bench)
ok_start_s         s     en to vdd_ok, detector with its level_up and level_down at the corner's vdd
vdd_fall_v         V     vdd at which vdd_ok falls, vdd ramped down at 20 mV/us
vdd_rise_v         V     vdd at which vdd_ok rises again, vdd ramped up at 20 mV/us
rejection_zero_hz  Hz    vout over vdd 3 dB above its low-frequency value
rejection_peak_hz  Hz    first peak of vout over vdd above the zero
rejection_q              peak height over the zero's asymptote at the peak
=================  ====  =====================================================================================

release_settle_s is the time from pass_en until fb stays within 1% of its
final value. It is taken from the closed loop of ref_beta, soft_start,
ea_core and pass_stage at 1 mA with the boost biased from bias_en, and is
not written to the parameter file. ref_start_s is read at half the final
current. In the same run by hand at ss_3v0_m40 the 5% band was reached
0.48 us after bias_en, after pass_en, while the ramp already ran at its
full length from pass_en.

4 Agreement with the transistors
--------------------------------

``make model-check CORNER=NAME`` runs the bench ``model`` at one corner. It
simulates the blocks, writes the parameter file, runs the model under
``rtl/wake_seq.sv`` with the clock and en timing of ``benches/wake.sp`` and runs
that bench's transistor wake. Both wake times are measured by
``scripts/settle.py`` and the row model_wake allows them to differ by 15% of
the transistor figure.

The table below gives the figures of the ``make model-params`` run that wrote
the committed parameter files. The transistor figures come from the wake
bench with the blocks as schematics and ea_core extracted, and the model
figures from the model under ``rtl/wake_seq.sv``. The wake is at 1 mA and
20 MHz, and the rejection is at 10 kHz and 1 mA.

==========  ==========  ===============  =====  ===============  ====================
Corner      Model wake  Transistor wake  Error  Model rejection  Transistor rejection
==========  ==========  ===============  =====  ===============  ====================
tt_3v3_27   0.446 us    0.512 us         12.9%  78.2 dB          78.0 dB
ss_3v0_m40  0.574 us    0.627 us         8.4%   77.1 dB          77.1 dB
ff_3v6_85   0.385 us    0.393 us         2.1%   76.7 dB          76.7 dB
ss_3v0_85   0.657 us    0.689 us         4.6%   75.9 dB          75.8 dB
==========  ==========  ===============  =====  ===============  ====================

The block figures of the same run are listed below.

==========  ===========  ========  ================  ===========
Corner      ref_start_s  ramp_s    release_settle_s  track_tau_s
==========  ===========  ========  ================  ===========
tt_3v3_27   41 ns        129 ns    199 ns            24 ns
ss_3v0_m40  49 ns        186 ns    327 ns            44 ns
ff_3v6_85   34 ns        87 ns     137 ns            17 ns
ss_3v0_85   66 ns        142 ns    410 ns            71 ns
==========  ===========  ========  ================  ===========

The same figures at the three sign-off corners come out of
``signoff run signoff/regulator.toml``, whose row model_wake holds them. That
run was not made for this parameter set.

The model's wake is 8 to 66 ns shorter than the transistors' at the four
corners, although the lag is fitted to the block simulation's settling.
The largest gap, at tt_3v3_27, is where the transistors' vout falls back
by about 24 mV when the ramp ends (failure note 27), which the model does
not follow, so the transistor wake leaves the 1% band later. That corner
holds model_wake with 2.1% to spare.

With the ramp capacitor drawn 50 um on a side instead of 25 um, a run of
``benches/model/blocks.sp`` by hand at ss_3v0_m40 (blocks as schematics,
ea_core extracted), made before the gate preset and the two-cycle HOLD,
gave a ramp_s of 0.95 us instead of 0.21 us and a
release_settle_s of 1.57 us. The model's wake with those figures grew from
0.71 us to 1.87 us.
