# ldo_model

`ldo_model.sv` is a real-number SystemVerilog model of buttress-ldo for
Icarus (`-g2012`). The sequencer's three enables drive it, as `wake_seq`
drives the regulator, and it returns vout for a given supply and load. It
also returns the vdd-good detector's vdd_ok for the sequencer. Its
parameters come from simulations of the regulator's blocks at one corner,
and the model bench checks its wake against the transistors at that corner.

## 1 Operation

The static output is the reference scaled by the divider, plus the loop's
error at no load, the load regulation and the line regulation:

    vout = vref_v / divider_ratio + offset_v + load_reg_ohm * iload + line_gain * (vdd - vdd_v)

vout is 0 V while any enable is low. Once pass_en is high, the pass gate
starts to slew when the reference has started (ref_start_s after bias_en)
and the amplifier has started (amp_start_s after amp_en). vout stays at 0 V
until the gate has fallen by gate_drop_v at gate_slew_v_per_s. It then
follows the soft start's exponential (soft_start_tau_s from the pass_en
edge) through a first-order lag of track_tau_s. The model steps every 1 ns.

Both wake figures are taken from the closed loop with the load-edge boost
biased as in the regulator. During the soft start's ramp the boost's
pull-up resists the gate, so vout lags the ramp by more than the loop's
unity-gain frequency alone would give, most at slow-cold. With the lag
taken from the loop's unity-gain frequency (84 ns at ss_3v0_m40) and the
boost left open, the model woke 13% early at that corner.

vdd_ok rises ok_start_s after en when vdd is above vdd_rise_v. It falls at
once when en falls or vdd drops below vdd_fall_v, and it rises at once when
vdd returns above vdd_rise_v with en high, because the detector is then
already biased. wake_seq only starts to synchronise en once vdd_ok is high,
so ok_start_s can delay the wake by one clock period.

The supply rejection is given by the function `rejection_db(f_hz)`, in dB
and positive for attenuation. It uses line_gain at low frequency, a zero at
rejection_zero_hz and a pole pair at rejection_peak_hz with quality factor
rejection_q.

## 2 Ports

The ports are listed in the table below.

| Port | Direction | Type | Unit | Function |
|---|---|---|---|---|
| en | input | logic | | host enable, starts the detector |
| bias_en | input | logic | | reference enable from wake_seq |
| amp_en | input | logic | | amplifier enable from wake_seq |
| pass_en | input | logic | | pass device release and soft start |
| vdd | input | real | V | supply |
| iload | input | real | A | load current |
| vout | output | real | V | regulated output |
| vdd_ok | output | logic | | supply within range, to wake_seq |

## 3 Parameters

The model reads its parameters at time 0 from the file named by the plusarg
`+model_params=FILE`. Each line holds `name = value`, with spaces around the
`=`, and `#` starts a comment. A missing, repeated or unknown name, a line
that is not of that form, a ratio, slew, time constant or frequency that is
not positive, and a falling threshold that is not below the rising one each
stop the run with `$fatal`. The files for four corners
are committed in `tests/cases/model/` and are written again by
`make model-params`.

The parameters and the simulations they come from are listed below.

| Name | Unit | Source |
|---|---|---|
| vdd_v | V | supply of the corner's simulations |
| vref_v | V | reference at the amplifier input |
| divider_ratio | | fb over vout, regulator at no load |
| offset_v | V | vout at no load less vref_v / divider_ratio |
| load_reg_ohm | V/A | vout at 5 mA less vout at no load, over 5 mA |
| line_gain | | vout over vdd at 10 Hz, signed, 1 mA |
| ref_start_s | s | bias_en to the reference current within 5% (ref_beta) |
| amp_start_s | s | extra gate delay when amp_en rises with pass_en (ea_core into pass_stage, open loop, boost unbiased) |
| gate_drop_v | V | vdd less the gate, closed loop at 1 mA after release |
| gate_slew_v_per_s | V/s | gate_drop_v over the time from pass_en (dvdd side) until fb reaches 1% of its final value, closed loop |
| soft_start_tau_s | s | soft start, 10% to 90% time over ln 9 |
| track_tau_s | s | area between vref_ss and fb, each over its final value, from fb at 1% to the end of the release run |
| ok_start_s | s | en to vdd_ok, detector with its level_up and level_down at the corner's vdd |
| vdd_fall_v | V | vdd at which vdd_ok falls, vdd ramped down at 20 mV/us |
| vdd_rise_v | V | vdd at which vdd_ok rises again, vdd ramped up at 20 mV/us |
| rejection_zero_hz | Hz | vout over vdd 3 dB above its low-frequency value |
| rejection_peak_hz | Hz | first peak of vout over vdd above the zero |
| rejection_q | | peak height over the zero's asymptote at the peak |

## 4 Agreement with the transistors

`make model-check CORNER=NAME` runs the bench `model` at one corner. It
simulates the blocks, writes the parameter file, runs the model under
`rtl/wake_seq.sv` with the clock and en timing of `benches/wake.sp` and runs
that bench's transistor wake. Both wake times are measured by
`scripts/settle.py` and the row model_wake allows them to differ by 15% of
the transistor figure.

The table below gives the figures of the `make model-params` run that wrote
the committed parameter files. The wake is at 1 mA, and the rejection is at
10 kHz and 1 mA.

| Corner | Model wake | Transistor wake | Error | Model rejection | Transistor rejection |
|---|---|---|---|---|---|
| tt_3v3_27 | 2.295 us | not measured | | 72.2 dB | 71.9 dB |
| ss_3v0_m40 | 2.690 us | 2.753 us | 2.3% | 71.1 dB | 71.1 dB |
| ff_3v6_85 | 2.051 us | 2.053 us | 0.1% | 71.8 dB | 71.8 dB |
| ss_3v0_85 | 2.341 us | 2.339 us | 0.1% | 71.0 dB | 70.8 dB |

At tt_3v3_27 the transistor wake of `benches/wake.sp` stops in its
operating point ("timestep too small"), in the model bench and in the
bench `wake` alike, so that corner has no error figure. Its parameter file
comes from the same run, which writes it before the transistor wake, and was
copied from `build/model-params` because make stops at the failed run.

The remaining error at ss_3v0_m40 is at release. In the regulator fb leaves
0 V about 60 ns later than in the block simulation, where the amplifier has
run for 1 us before pass_en. With amp_en 400 ns ahead of pass_en, as in the
sequence at 20 MHz, the block is still about 45 ns early, so the amplifier's
start does not explain it alone.
