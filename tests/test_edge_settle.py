# ---------------------------------------------------------------------------
# test_edge_settle.py   settling time after the 10 ns load edges
# ---------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import edge_settle  # noqa: E402
from edge_settle import EdgeError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "edge_settle"

# Cases: 1.2 V output, 60 mV up after the release at 1 us and 50 mV down
# after the rise at 4.5 us, each decaying exponentially, sampled every 10 ns.
# A band of 12 mV is left after tau ln(peak / 12 mV).
FAST = 100e-9
SLOW = 300e-9


def measure(name):
    return edge_settle.measure(edge_settle.read_waveform(CASES / name))


def after(tau, peak):
    return tau * math.log(peak / 0.012) * 1e6


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, release, rise", [
    ("slow_release.txt", after(SLOW, 0.06), after(FAST, 0.05)),
    ("slow_rise.txt", after(FAST, 0.06), after(SLOW, 0.05)),
])
def test_each_edge_and_the_worse(name, release, rise):
    result, unsettled = measure(name)
    assert result["release_settle_us"] == pytest.approx(release, abs=2e-3)
    assert result["rise_settle_us"] == pytest.approx(rise, abs=2e-3)
    assert result["settle_us"] == pytest.approx(max(release, rise), abs=2e-3)
    assert unsettled == []


def test_worse_edge_in_both_orders():
    # 0.483 us against 0.143 us in one case, 0.161 us against 0.428 us in the other
    slow_release, _ = measure("slow_release.txt")
    slow_rise, _ = measure("slow_rise.txt")
    assert slow_release["settle_us"] == slow_release["release_settle_us"] > slow_release["rise_settle_us"]
    assert slow_rise["settle_us"] == slow_rise["rise_settle_us"] > slow_rise["release_settle_us"]


def test_edges_start_where_the_load_leaves_its_level():
    time_and_step = edge_settle.read_waveform(CASES / "slow_release.txt")
    release, rise = edge_settle.find_edges(time_and_step["time"], time_and_step["v(step)"])
    assert release == pytest.approx(1.0e-6, abs=1e-12)
    assert rise == pytest.approx(4.5e-6, abs=1e-12)


def test_repeated_instants_are_dropped():
    assert measure("repeated_time.txt") == measure("slow_release.txt")


def test_output_that_never_leaves_the_band():
    result, unsettled = measure("no_deviation.txt")
    assert result == {"release_settle_us": 0.0, "rise_settle_us": 0.0, "settle_us": 0.0}
    assert unsettled == []


def test_drifting_output_gets_the_whole_window():
    # vout falls at 28 mV/us from 1.9 V: no final value in either window
    result, unsettled = measure("drifting.txt")
    assert unsettled == ["release", "rise"]
    assert result["release_settle_us"] == pytest.approx(3.49, abs=1e-6)
    assert result["rise_settle_us"] == pytest.approx(3.5, abs=1e-6)
    assert result["settle_us"] > 1.0


def test_main_prints_figures(tmp_path, capsys):
    shutil.copy(CASES / "slow_rise.txt", tmp_path / edge_settle.FILE_NAME)
    assert edge_settle.main(["edge_settle.py", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert set(printed) == {"release_settle_us", "rise_settle_us", "settle_us"}
    assert float(printed["settle_us"]) == pytest.approx(after(SLOW, 0.05), abs=2e-3)
    assert captured.err == ""


def test_main_reports_an_unsettled_window(tmp_path, capsys):
    shutil.copy(CASES / "drifting.txt", tmp_path / edge_settle.FILE_NAME)
    assert edge_settle.main(["edge_settle.py", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "settle_us = 3.5" in captured.out
    assert "end of the release window" in captured.err
    assert "end of the rise window" in captured.err


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("garbled.txt", "not a number"),
    ("backwards.txt", "time runs backwards"),
    ("no_edge.txt", "load never changes"),
    ("rise_first.txt", "does not fall first"),
])
def test_bad_case_raises(name, message):
    with pytest.raises(EdgeError, match=message):
        measure(name)


def test_missing_column_raises(tmp_path):
    text = (CASES / "slow_release.txt").read_text().replace("v(step)", "v(load)", 1)
    (tmp_path / "load_edge.txt").write_text(text)
    with pytest.raises(EdgeError, match=r"no column v\(step\)"):
        edge_settle.read_waveform(tmp_path / "load_edge.txt")


def test_nonfinite_value_raises(tmp_path):
    lines = (CASES / "slow_release.txt").read_text().splitlines()
    words = lines[150].split()
    words[1] = "nan"
    lines[150] = " ".join(words)
    (tmp_path / "load_edge.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(EdgeError, match="not finite"):
        edge_settle.read_waveform(tmp_path / "load_edge.txt")


def test_edge_too_close_to_the_end_raises(tmp_path):
    # the run cut 0.3 us after the rise leaves less than the final window
    lines = (CASES / "slow_release.txt").read_text().splitlines()
    (tmp_path / "load_edge.txt").write_text("\n".join(lines[:482]) + "\n")
    with pytest.raises(EdgeError, match="less than the final window"):
        edge_settle.measure(edge_settle.read_waveform(tmp_path / "load_edge.txt"))


@pytest.mark.parametrize("name", ["absent.txt", "garbled.txt", "no_edge.txt"])
def test_main_exits_nonzero(tmp_path, capsys, name):
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / edge_settle.FILE_NAME)
    assert edge_settle.main(["edge_settle.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("edge_settle: ")
