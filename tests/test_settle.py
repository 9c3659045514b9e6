# ---------------------------------------------------------------------------
# test_settle.py   wake settling time and output at ready
# ---------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import settle  # noqa: E402
from settle import SettleError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "settle"

# Cases sample every 20 ns. en and ready rise in one step, so their 50% points
# fall 10 ns after the step starts: en at 210 ns.
T_EN  = 210e-9
TAU   = 200e-9
START = 1.0e-6


def measure(name):
    return settle.settle(settle.read_waveform(CASES / name))


def exponential(instant):
    return 1.2 * (1 - math.exp(-(instant - START) / TAU))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, t_ready", [
    ("exponential_ready_late.txt", 2510e-9),
    ("exponential_ready_early.txt", 1510e-9),
])
def test_exponential_settling(name, t_ready):
    # 1.2 V step at 1 us with tau 200 ns: inside 1% after tau ln 100
    result = measure(name)
    assert result["t_wake_us"] == pytest.approx((START + TAU * math.log(100) - T_EN) * 1e6, abs=2e-3)
    assert result["vout_final_v"] == pytest.approx(1.2, rel=1e-6)
    assert result["vout_ready_v"] == pytest.approx(exponential(t_ready), rel=1e-3)
    assert abs(result["overshoot_mv"]) < 0.01
    assert result["rise_dip_mv"] == pytest.approx(0.0, abs=1e-9)


def test_ready_before_and_after_settling_differ():
    early = measure("exponential_ready_early.txt")
    late = measure("exponential_ready_late.txt")
    assert early["t_wake_us"] == pytest.approx(late["t_wake_us"])
    assert early["vout_ready_v"] < 1.2 * 0.99 < late["vout_ready_v"]
    # settles at 1.921 us: ready at 1.51 us is 0.411 us early, at 2.51 us 0.589 us late
    assert early["ready_margin_us"] == pytest.approx(1.51 - 1.921, abs=2e-3)
    assert late["ready_margin_us"] == pytest.approx(2.51 - 1.921, abs=2e-3)


def test_overshoot_settles_from_above():
    # rises to 1.26 V at 1.3 us, falls to 1.2 V at 1.6 us: leaves 1.212 V at 1.54 us
    result = measure("overshoot.txt")
    assert result["t_wake_us"] == pytest.approx((1.54e-6 - T_EN) * 1e6, abs=1e-3)
    assert result["overshoot_mv"] == pytest.approx(60.0, abs=0.1)
    assert result["vout_ready_v"] == pytest.approx(1.2, abs=1e-6)
    assert result["rise_dip_mv"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("name", ["dips_small_first.txt", "dips_large_first.txt"])
def test_rise_dip_takes_the_larger_fall(name):
    # dips of 10 and 30 mV on the flat top, in either order
    result = measure(name)
    assert result["rise_dip_mv"] == pytest.approx(30.0, abs=1e-6)


def test_rise_dip_needs_a_rise():
    time = np.arange(10) * 1e-9
    with pytest.raises(SettleError, match="never rises"):
        settle.rise_dip(time, np.full(10, 0.05), 1.2, 0.0)


def test_main_prints_figures(tmp_path, capsys):
    shutil.copy(CASES / "exponential_ready_late.txt", tmp_path / settle.FILE_NAME)
    assert settle.main(["settle.py", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"t_wake_us", "vout_ready_v", "overshoot_mv", "rise_dip_mv", "ready_margin_us",
                            "vout_final_v"}
    assert float(printed["t_wake_us"]) == pytest.approx(1.711, abs=2e-3)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("garbled.txt", "not a number"),
    ("nonfinite.txt", "not finite"),
    ("no_en_edge.txt", "en never rises"),
    ("en_high_throughout.txt", "en never rises"),
    ("no_ready_edge.txt", "ready never rises"),
    ("unsettled.txt", "outside the band"),
])
def test_bad_case_raises(name, message):
    with pytest.raises(SettleError, match=message):
        measure(name)


def test_missing_column_raises(tmp_path):
    text = (CASES / "overshoot.txt").read_text().replace("v(ready)", "v(rdy)", 1)
    (tmp_path / "wake.txt").write_text(text)
    with pytest.raises(SettleError, match=r"no column v\(ready\)"):
        settle.read_waveform(tmp_path / "wake.txt")


def test_settling_inside_final_window_raises(tmp_path):
    # ramp 1.16 to 1.2 V from 4.75 to 4.95 us: the window mean is 1.189 V and
    # vout enters its band at 4.83 us, after the window opens at 4.8 us
    lines = (CASES / "exponential_ready_late.txt").read_text().splitlines()
    for index in range(1, len(lines)):
        words = lines[index].split()
        instant = float(words[0])
        if instant > 1.5e-6:
            share = min(max((instant - 4.75e-6) / 0.2e-6, 0.0), 1.0)
            words[3] = f"{1.16 + 0.04 * share:.10e}"
        lines[index] = " ".join(words)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SettleError, match="inside the final window"):
        settle.settle(settle.read_waveform(tmp_path / "wake.txt"))


@pytest.mark.parametrize("name", ["absent.txt", "garbled.txt", "no_en_edge.txt"])
def test_main_exits_nonzero(tmp_path, capsys, name):
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / settle.FILE_NAME)
    assert settle.main(["settle.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("settle: ")


def test_repeated_instant_is_dropped(tmp_path):
    lines = (CASES / "overshoot.txt").read_text().splitlines()
    lines.insert(10, lines[9])
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    doubled = settle.settle(settle.read_waveform(tmp_path / "wake.txt"))
    assert doubled == measure("overshoot.txt")


def test_time_running_backwards_raises(tmp_path):
    lines = (CASES / "overshoot.txt").read_text().splitlines()
    lines[9], lines[10] = lines[10], lines[9]
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SettleError, match="time does not rise"):
        settle.read_waveform(tmp_path / "wake.txt")
