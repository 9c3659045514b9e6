# ---------------------------------------------------------------------------
# test_sweep_report.py   supply and load sweep tables
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sweep_report  # noqa: E402
from sweep_report import SweepError  # noqa: E402


def write_sweep(path, sweep, vout, names=("v(vdd)", "v(vout)")):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)] + [f"{x:.9e} {y:.9e}" for x, y in zip(sweep, vout)]
    path.write_text("\n".join(lines) + "\n")


def line_run(root, corner, load, sweep, vout):
    folder = Path(sweep_report.run_folder(str(root), "line_sweep", corner, load))
    write_sweep(folder / "line.txt", sweep, vout)


def load_run(root, corner, sweep, vout):
    folder = Path(sweep_report.run_folder(str(root), "load_sweep", corner))
    write_sweep(folder / "load.txt", sweep, vout, names=("i(iload)", "v(vout)"))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_slope_known_answer():
    vdd = np.linspace(3.0, 3.6, 61)
    vout = 1.2 + 20e-6 * (vdd - 3.0)
    assert sweep_report.slope(vdd, vout) == pytest.approx(20e-6, rel=1e-6)


def test_slope_sign():
    load = np.linspace(0, 5e-3, 101)
    vout = 1.2 - 8e-3 * load
    assert sweep_report.slope(load, vout) == pytest.approx(-8e-3, rel=1e-6)


def test_value_between_points():
    assert sweep_report.at(np.array([3.0, 3.2, 3.4]), np.array([1.0, 1.2, 1.6]), 3.3) == pytest.approx(1.4)


def test_value_outside_sweep_fails():
    with pytest.raises(SweepError):
        sweep_report.at(np.array([3.0, 3.2, 3.4]), np.array([1.0, 1.2, 1.6]), 3.5)


@pytest.mark.parametrize("values, count", [
    ([1.20, 1.163, 1.237], 2),
    ([1.237, 1.20, 1.163], 2),
    ([1.164, 1.236, 1.2], 0),
])
def test_misses_both_ends(values, count):
    assert sweep_report.misses(np.array(values)) == count


def test_line_report_regulation(tmp_path):
    vdd = np.linspace(3.0, 3.6, 61)
    for load in sweep_report.LINE_LOADS:
        line_run(tmp_path, "tt_3v3_27", load, vdd, 1.2 + 50e-6 * (vdd - 3.0))
    text, curves, failed = sweep_report.line_report(str(tmp_path), ["tt_3v3_27"], "test")
    assert failed == 0
    assert len(curves) == 3
    assert "50.0" in text
    assert "1200.03" in text        # 3.6 V: 1.2 V + 30 uV


def test_load_report_records_a_miss(tmp_path):
    load = np.linspace(0, 5e-3, 101)
    load_run(tmp_path, "ss_3v0_m40", load, 1.2 - 10.0 * load)      # 1.15 V at 5 mA
    text, curves, failed = sweep_report.load_report(str(tmp_path), ["ss_3v0_m40"], "test")
    assert failed == 28                                             # above 3.6 mA
    assert "28 points missed" in text
    assert "-10000.00" in text


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(SweepError):
        sweep_report.read_sweep(str(tmp_path / "line.txt"), "v(vout)")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "line.txt"
    write_sweep(path, [3.0, 3.1, 3.2], [1.2, 1.2, 1.2], names=("v(vdd)", "v(fb)"))
    with pytest.raises(SweepError):
        sweep_report.read_sweep(str(path), "v(vout)")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "line.txt"
    write_sweep(path, [3.0, 3.1, 3.2], [1.2, 1.2, 1.2])
    path.write_text(path.read_text() + "3.3 nan(ind)\n")
    with pytest.raises(SweepError):
        sweep_report.read_sweep(str(path), "v(vout)")


def test_falling_sweep_fails(tmp_path):
    path = tmp_path / "line.txt"
    write_sweep(path, [3.0, 3.2, 3.1], [1.2, 1.2, 1.2])
    with pytest.raises(SweepError):
        sweep_report.read_sweep(str(path), "v(vout)")


def test_failed_run_is_recorded_and_fails(tmp_path):
    out = tmp_path / "doc"
    status = sweep_report.main([str(tmp_path), "--corners", "tt_3v3_27", "--out", str(out)])
    assert status == 1
    assert "run failed" in (out / "line.rst").read_text()
    assert "run failed" in (out / "load.rst").read_text()
