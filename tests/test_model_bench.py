# ---------------------------------------------------------------------------
# test_model_bench.py   model bench figures, fit and deck expansion
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_bench import ModelError  # noqa: E402

FREQUENCY = np.logspace(1, 8, 141)


def rejection(frequency, gain, zero_hz, peak_hz, quality):
    x = frequency / peak_hz
    return gain * (1 + 1j * frequency / zero_hz) / (1 - x * x + 1j * x / quality)


def write_response(path, frequency, response):
    rows = [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(frequency, response)]
    path.write_text("frequency v(vout1) v(vout1)\n" + "\n".join(rows) + "\n")


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_10k_db         =  -7.116784e+01
psrr_10k_db = 7.1000000000e+01
vdd_v = 3.3000000000e+00
psrr_10k_db = 7.2500000000e+01
"""


def test_figures_take_the_last_printed_value():
    figures = model_bench.read_figures(LOG, ("psrr_10k_db", "vdd_v"), "log")
    assert figures == {"psrr_10k_db": 72.5, "vdd_v": 3.3}


def test_measure_lines_with_extra_words_are_not_figures():
    text = "iref_final          =  7.6e-06 from=  2.5e-06 to=  3e-06\n"
    with pytest.raises(ModelError, match="no figure iref_final"):
        model_bench.read_figures(text, ("iref_final",), "log")


@pytest.mark.parametrize("text, message", [
    ("", "no figure vdd_v"),
    ("vdd_v = 3.3V\n", "not a number"),
    ("vdd_v = nan\n", "not finite"),
])
def test_bad_figures_raise(text, message):
    with pytest.raises(ModelError, match=message):
        model_bench.read_figures(text, ("vdd_v",), "log")


# ---------------------------------------------------------------------------
# Supply rejection fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [4.5e-5, -2.0e-4])
def test_fit_recovers_gain_zero_and_pole_pair(tmp_path, gain):
    write_response(tmp_path / "rejection.txt", FREQUENCY, rejection(FREQUENCY, gain, 1.6e3, 1.8e7, 0.72))
    fit = model_bench.rejection_fit(*model_bench.read_response(tmp_path / "rejection.txt"))
    assert fit["line_gain"] == pytest.approx(gain, rel=1e-3)
    assert fit["rejection_zero_hz"] == pytest.approx(1.6e3, rel=0.02)
    assert fit["rejection_peak_hz"] == pytest.approx(1.8e7, rel=0.02)
    assert fit["rejection_q"] == pytest.approx(0.72, rel=0.02)


def test_fit_tells_a_low_peak_from_a_high_one():
    low = model_bench.rejection_fit(FREQUENCY, rejection(FREQUENCY, 1e-4, 1e3, 4e6, 2.0))
    high = model_bench.rejection_fit(FREQUENCY, rejection(FREQUENCY, 1e-4, 1e3, 2e7, 0.6))
    assert low["rejection_peak_hz"] == pytest.approx(4e6, rel=0.02)
    assert low["rejection_q"] == pytest.approx(2.0, rel=0.02)
    assert high["rejection_peak_hz"] == pytest.approx(2e7, rel=0.02)
    assert high["rejection_q"] == pytest.approx(0.6, rel=0.02)


def test_fit_without_a_peak_raises():
    response = 1e-4 * (1 + 1j * FREQUENCY / 1e3)
    with pytest.raises(ModelError, match="no peak"):
        model_bench.rejection_fit(FREQUENCY, response)


def test_fit_starting_above_the_zero_raises():
    with pytest.raises(ModelError, match="phase at the lowest frequency"):
        model_bench.rejection_fit(FREQUENCY, rejection(FREQUENCY, 1e-4, 5.0, 1e7, 0.7))


def test_flat_response_raises():
    with pytest.raises(ModelError, match="never rises 3 dB"):
        model_bench.rejection_fit(FREQUENCY, np.full(len(FREQUENCY), 1e-4 + 0j))


@pytest.mark.parametrize("body, message", [
    (None, "no such file"),
    ("frequency v(vout1) v(vout1)\n1e1 1e-4 0\n1e2 x 0\n", "not a number"),
    ("frequency v(vout1) v(vout1)\n1e1 1e-4\n", "2 values"),
    ("time v(vout1) v(vout1)\n1e1 1e-4 0\n", "no frequency column"),
    ("frequency v(vout1) v(vout1)\n" + "".join(f"{f} nan 0\n" for f in (1, 2, 3, 4, 5)), "not finite"),
    ("frequency v(vout1) v(vout1)\n" + "".join(f"{f} 1e-4 0\n" for f in (1, 3, 2, 4, 5)), "rising"),
])
def test_bad_response_raises(tmp_path, body, message):
    path = tmp_path / "rejection.txt"
    if body is not None:
        path.write_text(body)
    with pytest.raises(ModelError, match=message):
        model_bench.read_response(path)


# ---------------------------------------------------------------------------
# Parameters and the wake figure
# ---------------------------------------------------------------------------

STATIC = {"vdd_v": 3.3, "vref_v": 0.6, "divider_ratio": 0.5, "vout0_v": 1.201, "vout5_v": 1.196,
          "psrr_10k_db": 71.0}
BLOCKS = {"ref_start_s": 4.9e-8, "ramp_s": 2.12e-7, "release_settle_s": 3.6e-7}
DETECTOR = {"ok_start_s": 5.8e-8, "vdd_fall_v": 2.71, "vdd_rise_v": 2.84}
FIT = {"line_gain": 4.5e-5, "rejection_zero_hz": 1.6e3, "rejection_peak_hz": 1.8e7, "rejection_q": 0.72}


def test_offset_and_load_regulation():
    params = model_bench.model_parameters(STATIC, BLOCKS, DETECTOR, FIT)
    assert list(params) == list(model_bench.PARAMETERS)
    assert params["offset_v"] == pytest.approx(0.001, abs=1e-12)
    assert params["load_reg_ohm"] == pytest.approx(-1.0, rel=1e-9)


def test_parameter_file_round_trip(tmp_path):
    params = model_bench.model_parameters(STATIC, BLOCKS, DETECTOR, FIT)
    model_bench.write_params(tmp_path / "tt_3v3_27.params", "tt_3v3_27", params)
    lines = (tmp_path / "tt_3v3_27.params").read_text().splitlines()
    assert any("Generated by scripts/model_bench.py" in line for line in lines[:6])
    read = {}
    for line in lines:
        if line and not line.startswith("#"):
            name, value = line.split(" = ")
            read[name.strip()] = float(value)
    assert read == pytest.approx(params, rel=1e-6)


def test_non_finite_parameter_is_not_written(tmp_path):
    params = {**model_bench.model_parameters(STATIC, BLOCKS, DETECTOR, FIT), "track_tau_s": math.inf}
    with pytest.raises(ModelError, match="track_tau_s"):
        model_bench.write_params(tmp_path / "x.params", "x", params)
    assert not (tmp_path / "x.params").exists()


# ---------------------------------------------------------------------------
# Ramp and tracking lag
# ---------------------------------------------------------------------------

BLOCKS_LOG = """edge_pass           =  8.505000e-07
ramp_end_at         =  1.062857e-06
ramp_s = 2.1235700000e-07
ref_half_at         =  5.493790e-07
ref_start_s = 4.8879000000e-08
fb_settle_at        =  1.210716e-06
release_settle_s = 3.6021600000e-07
"""


def stepped_settling(ramp_s, tau_s, step_s=1e-10):
    """1% entry of a first-order lag behind a ramp, stepped as the model does."""
    decay = math.exp(-step_s / tau_s)
    output, time_s, entered = 0.0, 0.0, None
    while time_s < ramp_s + 40 * tau_s:
        time_s += step_s
        target = min(1.0, time_s / ramp_s)
        output = target + (output - target) * decay
        if abs(1.0 - output) > 0.01:
            entered = None
        elif entered is None:
            entered = time_s
    return entered


def test_block_figures_from_the_log():
    figures = model_bench.read_figures(BLOCKS_LOG, model_bench.BLOCK_FIGURES, "blocks.log")
    assert figures == {"ref_start_s": 4.8879e-8, "ramp_s": 2.12357e-7, "release_settle_s": 3.60216e-7}


def test_block_log_without_the_ramp_fails():
    text = BLOCKS_LOG.replace("ramp_s = ", "ramp = ")
    with pytest.raises(ModelError, match="no figure ramp_s"):
        model_bench.read_figures(text, model_bench.BLOCK_FIGURES, "blocks.log")


@pytest.mark.parametrize("ramp_s, tau_s", [(2e-7, 5e-8), (2e-7, 1e-8), (9e-8, 4e-8), (8e-7, 5e-8)])
def test_lag_reproduces_the_settling(ramp_s, tau_s):
    settle_s = stepped_settling(ramp_s, tau_s)
    assert model_bench.track_lag(ramp_s, settle_s) == pytest.approx(tau_s, rel=0.01)


def test_lag_at_slow_cold():
    # ramp 0.212 us, fb within 1% 0.360 us after pass_en, from the blocks run
    # of make model-params at ss_3v0_m40
    assert model_bench.track_lag(2.12357e-7, 3.60216e-7) == pytest.approx(4.77e-8, rel=0.01)


def test_shortfall_is_continuous_at_the_ramp_end():
    before = model_bench.lagged_ramp_error(2e-7 * (1 - 1e-9), 2e-7, 5e-8)
    after = model_bench.lagged_ramp_error(2e-7 * (1 + 1e-9), 2e-7, 5e-8)
    assert before == pytest.approx(after, rel=1e-6)
    assert before == pytest.approx(0.25 * (1 - math.exp(-4)), rel=1e-6)


def test_longer_settling_gives_a_longer_lag():
    assert model_bench.track_lag(2e-7, 3e-7) < model_bench.track_lag(2e-7, 4e-7)


@pytest.mark.parametrize("ramp_s, settle_s", [
    (3.6e-7, 2.12e-7),      # ramp and settling swapped
    (2e-7, 1.9e-7),         # settled before the ramp could end
    (2e-7, 1e-4),           # no lag within ten ramps settles so late
    (0.0, 3e-7),
    (-2e-7, 3e-7),
    (math.nan, 3e-7),
    (2e-7, math.inf),
])
def test_unusable_ramp_or_settling_fails(ramp_s, settle_s):
    with pytest.raises(ModelError):
        model_bench.track_lag(ramp_s, settle_s)


def test_swapped_block_figures_fail():
    swapped = {**BLOCKS, "ramp_s": BLOCKS["release_settle_s"], "release_settle_s": BLOCKS["ramp_s"]}
    with pytest.raises(ModelError):
        model_bench.model_parameters(STATIC, swapped, DETECTOR, FIT)


def test_parameters_carry_the_ramp_and_its_lag():
    params = model_bench.model_parameters(STATIC, BLOCKS, DETECTOR, FIT)
    assert params["ramp_s"] == 2.12e-7
    assert params["ref_start_s"] == 4.9e-8
    assert params["track_tau_s"] == pytest.approx(model_bench.track_lag(2.12e-7, 3.6e-7))
    assert "release_settle_s" not in params


@pytest.mark.parametrize("model_us, spice_us", [(2.2, 2.0), (1.8, 2.0)])
def test_wake_error_is_absolute(model_us, spice_us):
    assert model_bench.wake_error_pct(model_us, spice_us) == pytest.approx(10.0)


def test_wake_error_is_relative_to_the_transistors():
    assert model_bench.wake_error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert model_bench.wake_error_pct(1.0, 2.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model_us, spice_us", [(2.0, 0.0), (2.0, -1.0), (0.0, 2.0), (math.nan, 2.0)])
def test_wake_error_without_two_wake_times_raises(model_us, spice_us):
    with pytest.raises(ModelError):
        model_bench.wake_error_pct(model_us, spice_us)


# ---------------------------------------------------------------------------
# Detector figures
# ---------------------------------------------------------------------------

DETECTOR_LOG = """ok_before_v         =  1.234000e-04 at=  2.000000e-07
ok_before_v = 1.234000e-04
ok_start_s = 5.848400e-08
vdd_fall_v          =  2.708956e+00
vdd_rise_v          =  2.837138e+00
"""


def detector(**changes):
    figures = {**DETECTOR, "ok_before_v": 1e-4, **changes}
    return model_bench.detector_parameters(figures, 3.0, 1.08)


def test_detector_figures_from_the_log():
    figures = model_bench.read_figures(DETECTOR_LOG, model_bench.DETECTOR_FIGURES, "detector.log")
    params = model_bench.detector_parameters(figures, 3.0, 1.08)
    assert params == {"ok_start_s": 5.8484e-8, "vdd_fall_v": 2.708956, "vdd_rise_v": 2.837138}


def test_detector_log_without_a_threshold_fails():
    text = DETECTOR_LOG.replace("vdd_rise_v", "vdd_rise")
    with pytest.raises(ModelError, match="no figure vdd_rise_v"):
        model_bench.read_figures(text, model_bench.DETECTOR_FIGURES, "detector.log")


@pytest.mark.parametrize("fall, rise", [(2.84, 2.71), (2.71, 2.71), (0.0, 2.71), (2.71, 3.05)])
def test_thresholds_out_of_order_fail(fall, rise):
    with pytest.raises(ModelError, match="not in order"):
        detector(vdd_fall_v=fall, vdd_rise_v=rise)


@pytest.mark.parametrize("changes, message", [
    ({"ok_before_v": 0.6}, "before en rises"),
    ({"ok_start_s": 0.0}, "not later"),
    ({"ok_start_s": -5e-8}, "not later"),
])
def test_detector_without_a_clean_start_fails(changes, message):
    with pytest.raises(ModelError, match=message):
        detector(**changes)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_relative_includes_are_inlined(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "top.sp").write_text(".include leaf.sp\nxtop a b leaf\n")
    (tmp_path / "circuits" / "leaf.sp").write_text('.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    text = ".include $SIGNOFF_HEADER\n.include ../circuits/top.sp\n"
    deck = model_bench.expand_deck(text, tmp_path / "benches",
                                   {"$SIGNOFF_HEADER": "/run/header.spice", "$ROOT": "/project"})
    assert deck.splitlines() == [".include /run/header.spice",
                                 '.model m d_cosim sim_args=["/project/build/x.vvp"]',
                                 "xtop a b leaf"]


def test_missing_include_raises(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model_bench.expand_deck(".include ../circuits/none.sp\n", tmp_path, {})


def test_wake_deck_keeps_the_wake_bench_stimulus():
    deck = model_bench.wake_deck("/run/header.spice", "/run/cells.spice", {"$ROOT": "/project"})
    lines = deck.splitlines()
    assert lines[0] == model_bench.WAKE_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "ven     en0    0  pwl(0 0 202n 0 203n {dvdd})" in lines
    assert any('sim_args=["/project/build/wake_seq.vvp"]' in line for line in lines)
    assert not any(line.lower().startswith(".include ../") for line in lines)


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not set: SIGNOFF_DIR" in captured.err


def test_unsettled_wake_names_its_file(tmp_path):
    text = (ROOT / "tests" / "cases" / "settle" / "unsettled.txt").read_text()
    (tmp_path / "model_wake.txt").write_text(text)
    with pytest.raises(ModelError, match="model_wake.txt: vout ends outside the band"):
        model_bench.wake_figures(tmp_path / "model_wake.txt")



def test_hung_run_is_stopped_and_named(tmp_path):
    with pytest.raises(model_bench.SimulationHung):
        model_bench.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "hung.log", tmp_path, 1)


def test_run_within_its_time_returns_its_output(tmp_path):
    text = model_bench.run([sys.executable, "-c", "print('done = 1')"], tmp_path / "quick.log", tmp_path, 30)
    assert "done = 1" in text
