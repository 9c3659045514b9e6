# ---------------------------------------------------------------------------
# test_datasheet_plots.py   datasheet curves: phase reference and inputs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402


def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def test_phase_starts_near_zero_and_falls():
    frequency = np.logspace(1, 8, 141)
    phase = datasheet_plots.phase_from_low_frequency(one_pole(frequency, 1000.0, 1e3))
    assert phase[0] == pytest.approx(-0.57, abs=0.05)
    assert phase[-1] == pytest.approx(-90.0, abs=0.1)


def test_phase_of_an_inverted_loop_is_not_folded_away():
    frequency = np.logspace(1, 8, 141)
    phase = datasheet_plots.phase_from_low_frequency(-one_pole(frequency, 1000.0, 1e3))
    assert abs(phase[0]) == pytest.approx(180.0, abs=1.0)


def test_two_poles_reach_minus_180():
    frequency = np.logspace(1, 9, 161)
    gain = one_pole(frequency, 1000.0, 1e3) / (1 + 1j * frequency / 1e6)
    assert datasheet_plots.phase_from_low_frequency(gain)[-1] == pytest.approx(-180.0, abs=1.0)


def test_missing_run_fails(tmp_path):
    with pytest.raises(PlotError):
        datasheet_plots.folder(str(tmp_path), "loop", "tt_3v3_27", "0.0")


def test_garbled_curve_fails(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text("frequency rejection_db\n1e2 91.3\n1e3 oops\n1e4 71.0\n")
    with pytest.raises(PlotError):
        datasheet_plots.column(str(path), "rejection_db", "frequency")


def test_missing_run_makes_main_fail(tmp_path):
    assert datasheet_plots.main([str(tmp_path), "--corners", "tt_3v3_27", "--out", str(tmp_path / "img")]) == 1


def test_folder_names_parameters_in_order(tmp_path):
    run = tmp_path / "spec" / "load_edge" / "tt_3v3_27_iheld_0.001_large_cap_1.0"
    run.mkdir(parents=True)
    assert datasheet_plots.folder(str(tmp_path), "load_edge", "tt_3v3_27", iheld="0.001", large_cap="1.0") == str(run)
    with pytest.raises(PlotError):
        datasheet_plots.folder(str(tmp_path), "load_edge", "tt_3v3_27", large_cap="1.0", iheld="0.001")


def test_missing_edge_run_fails(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with pytest.raises(PlotError):
        datasheet_plots.edges_plot(plt, str(tmp_path), "tt_3v3_27", str(tmp_path / "edges.png"))
