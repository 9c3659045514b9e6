# ---------------------------------------------------------------------------
# test_ldo_model.py   real-number model and its parameter reader
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import settle  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"

# The driver's en rises at 202.5 ns, and bias_en with it. vdd_ok follows 1 ns
# later. wake_seq needs two clocks to synchronise en and one to leave OFF,
# then HOLD lasts 2 cycles of 50 ns: pass_en at 450.5 ns.
T_EN     = 202.5e-9
T_PASS   = 450.5e-9
PERIOD   = 50e-9
RAMP     = 200e-9
DETECTOR = ROOT / "tests" / "cases" / "model" / "detector_tb.sv"

# a loop far faster than the ramp, a reference started before pass_en and a
# detector that starts at once
FAST = {
    "vdd_v": 3.3, "vref_v": 0.6, "divider_ratio": 0.5, "offset_v": 0.001, "load_reg_ohm": -2.0,
    "line_gain": 0.01, "ref_start_s": 5e-8, "ramp_s": RAMP, "track_tau_s": 1e-12,
    "ok_start_s": 1e-9, "vdd_fall_v": 2.7, "vdd_rise_v": 2.8,
    "rejection_zero_hz": 1e3, "rejection_peak_hz": 1e7, "rejection_q": 0.5,
}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "wake_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "wake_tb", "-o", str(path), str(model_bench.MODEL),
                    str(model_bench.DRIVER), str(model_bench.SEQUENCER)], check=True)
    return path


def simulate(image, folder, params_text, vdd=3.3, iload=1e-3):
    (folder / "model.params").write_text(params_text)
    result = subprocess.run(["vvp", "-n", str(image), "+model_params=model.params", f"+vdd={vdd}",
                             "+dvdd=1.2", f"+iload={iload}", "+wave=wave.txt"],
                            cwd=folder, capture_output=True, text=True)
    return result


def params_text(folder, **changes):
    model_bench.write_params(folder / "written.params", "test", {**FAST, **changes})
    return (folder / "written.params").read_text()


def wave(image, folder, **changes):
    result = simulate(image, folder, params_text(folder, **changes))
    assert result.returncode == 0, result.stdout + result.stderr
    return settle.read_waveform(folder / "wave.txt"), result.stdout


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_wake_follows_the_ramp(image, tmp_path):
    # 99% of the target, 0.99 of the ramp after pass_en
    data, _ = wave(image, tmp_path)
    result = settle.settle(data)
    assert result["t_wake_us"] == pytest.approx((T_PASS - T_EN + 0.99 * RAMP) * 1e6, abs=3e-3)


def test_ramp_four_times_longer_wakes_later(image, tmp_path):
    # the ramp capacitor drawn four times too large
    data, _ = wave(image, tmp_path, ramp_s=4 * RAMP)
    result = settle.settle(data)
    assert result["t_wake_us"] == pytest.approx((T_PASS - T_EN + 0.99 * 4 * RAMP) * 1e6, abs=3e-3)


def test_ramp_is_linear(image, tmp_path):
    data, _ = wave(image, tmp_path)
    time, vout = data["time"], data["v(vout)"]
    for share in (0.25, 0.5, 0.75):
        index = np.searchsorted(time, T_PASS + share * RAMP)
        assert vout[index] == pytest.approx(1.2 * share, abs=0.01)


def test_static_output(image, tmp_path):
    # 1.2 V + 1 mV offset - 2 ohm x 1 mA + 0.01 x (3.6 - 3.3) V
    result = simulate(image, tmp_path, params_text(tmp_path), vdd=3.6)
    assert result.returncode == 0
    final = settle.settle(settle.read_waveform(tmp_path / "wave.txt"))["vout_final_v"]
    assert final == pytest.approx(1.2 + 0.001 - 0.002 + 0.003, abs=1e-6)


def test_vout_is_discharged_until_pass_en(image, tmp_path):
    data, _ = wave(image, tmp_path)
    time, vout = data["time"], data["v(vout)"]
    assert np.all(vout[time < T_PASS] == 0.0)
    assert np.all(vout[time > T_PASS + 5e-9] > 0.0)


def test_slow_reference_holds_the_ramp(image, tmp_path):
    # bias_en at 202.5 ns, reference started 1 us later, after pass_en
    data, _ = wave(image, tmp_path, ref_start_s=1e-6)
    time, vout = data["time"], data["v(vout)"]
    assert np.all(vout[time < 1202e-9] == 0.0)
    assert vout[np.searchsorted(time, 1302.5e-9)] == pytest.approx(0.6, abs=0.01)


def lagged_settling(ramp, lag):
    """Time for a first-order lag behind a ramp from 0 to 1 over ramp to come within 1%."""
    def error(t):
        if t <= ramp:
            return 1 - (t - lag * (1 - math.exp(-t / lag))) / ramp
        return lag / ramp * (1 - math.exp(-ramp / lag)) * math.exp(-(t - ramp) / lag)
    low, high = 0.0, ramp + 50 * lag
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > 0.01 else (low, middle)
    return low


def test_wake_follows_the_tracking_lag(image, tmp_path):
    # 1.2 V target, 1 mV offset, -2 mV of load regulation: the band is 1% of 1.199 V
    data, _ = wave(image, tmp_path, track_tau_s=50e-9)
    expected = T_PASS - T_EN + lagged_settling(RAMP, 50e-9)
    assert settle.settle(data)["t_wake_us"] == pytest.approx(expected * 1e6, abs=3e-3)


def test_tracking_lag_is_not_the_ramp():
    # the lag adds about 0.12 us here, far beyond the tolerance above
    assert lagged_settling(RAMP, 50e-9) - 0.99 * RAMP > 0.1e-6


# ---------------------------------------------------------------------------
# vdd-good detector
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ok_start_s, cycles", [(40e-9, 0), (60e-9, 1)])
def test_detector_start_can_cost_a_clock(image, tmp_path, ok_start_s, cycles):
    # en at 202.5 ns: vdd_ok before the edge at 250.5 ns is caught by it, and
    # after it waits for the next one
    data, _ = wave(image, tmp_path, ok_start_s=ok_start_s)
    expected = T_PASS + cycles * PERIOD - T_EN + 0.99 * RAMP
    assert settle.settle(data)["t_wake_us"] == pytest.approx(expected * 1e6, abs=3e-3)


def test_no_wake_below_the_rising_threshold(image, tmp_path):
    result = simulate(image, tmp_path, params_text(tmp_path, vdd_fall_v=3.1, vdd_rise_v=3.4), vdd=3.3)
    assert result.returncode == 0, result.stdout + result.stderr
    data = settle.read_waveform(tmp_path / "wave.txt")
    assert np.all(data["v(vout)"] == 0.0)
    assert np.all(data["v(ready)"] == 0.0)


@pytest.fixture(scope="module")
def detector_image(tmp_path_factory):
    path = tmp_path_factory.mktemp("detector") / "detector_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "detector_tb", "-o", str(path), str(model_bench.MODEL),
                    str(DETECTOR)], check=True)
    return path


def test_detector_edges(detector_image, tmp_path):
    (tmp_path / "model.params").write_text(params_text(tmp_path, ok_start_s=50e-9))
    result = subprocess.run(["vvp", "-n", str(detector_image), "+model_params=model.params"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    edges = []
    for line in result.stdout.splitlines():
        if line.startswith("vdd_ok "):
            words = line.split()
            edges.append((int(words[1]), float(words[3])))
    edges = [edge for edge in edges if edge[1] > 0]
    # start, fall below 2.7 V, no return at 2.75 V, return at 2.85 V, en low,
    # a start cut short, a full start, en low, a start with vdd low, vdd back
    assert edges == [(1, 150.0), (0, 600.0), (1, 800.0), (0, 900.0), (1, 1150.0), (0, 1300.0), (1, 1600.0)]


def test_rejection_at_10_khz(image, tmp_path):
    _, printed = wave(image, tmp_path)
    value = float(printed.split("model_psrr_10k_db = ")[1].split()[0])
    x = 1e4 / 1e7
    expected = -20 * math.log10(0.01 * math.sqrt((1 + 10.0 ** 2) / ((1 - x * x) ** 2 + (x / 0.5) ** 2)))
    assert value == pytest.approx(expected, abs=1e-3)


def test_committed_parameter_files_load(image, tmp_path):
    files = sorted(CASES.glob("*.params"))
    assert [path.stem for path in files] == sorted(["tt_3v3_27", "ss_3v0_m40", "ff_3v6_85", "ss_3v0_85"])
    for path in files:
        assert "Generated by" in path.read_text().split("\n\n")[0]
        result = simulate(image, tmp_path, path.read_text())
        assert result.returncode == 0, f"{path.name}: {result.stdout}"


# ---------------------------------------------------------------------------
# Parameter file faults
# ---------------------------------------------------------------------------

def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change, message", [
    (lambda text: edited(text, "rejection_q       = 5.000000e-01\n", ""), "no rejection_q"),
    (lambda text: edited(text, "ramp_s            = 2.000000e-07", "ramp_s            = 2.0e-07 s"),
     "not 'name = number'"),
    (lambda text: edited(text, "track_tau_s       =", "track_tau_s:"), "not 'name = number'"),
    (lambda text: edited(text, "= 1.000000e-12", "= fast"), "not 'name = number'"),
    (lambda text: text + "track_tau_s = 1e-7\n", "given twice"),
    (lambda text: text + "soft_start_tau_s = 2e-7\n", "unknown parameter soft_start_tau_s"),
    (lambda text: edited(text, "divider_ratio     = 5.000000e-01", "divider_ratio     = 0"), "not positive"),
    (lambda text: edited(text, "ramp_s            = 2.000000e-07", "ramp_s            = 0"), "not positive"),
    (lambda text: edited(text, "ref_start_s       = 5.000000e-08", "ref_start_s       = -1e-9"), "not positive"),
    (lambda text: edited(text, "ok_start_s        = 1.000000e-09", "ok_start_s        = 0"), "not positive"),
    (lambda text: edited(text, "vdd_fall_v        = 2.700000e+00", "vdd_fall_v        = 2.9"),
     "below vdd_rise_v"),
])
def test_bad_parameter_file_stops_the_run(image, tmp_path, change, message):
    result = simulate(image, tmp_path, change(params_text(tmp_path)))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_run(image, tmp_path):
    result = subprocess.run(["vvp", "-n", str(image), "+model_params=absent.params", "+vdd=3.3", "+dvdd=1.2",
                             "+iload=1e-3", "+wave=wave.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout


def test_run_without_parameter_file_stops(image, tmp_path):
    result = subprocess.run(["vvp", "-n", str(image), "+vdd=3.3", "+dvdd=1.2", "+iload=1e-3", "+wave=wave.txt"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no +model_params" in result.stdout
