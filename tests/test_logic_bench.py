# ---------------------------------------------------------------------------
# test_logic_bench.py   sequencer reset test and logic bench runner
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
RTL   = ROOT / "rtl" / "wake_seq.sv"


def read_case(name, figure="failures"):
    return logic_bench.read_output((CASES / name).read_text(), figure, name)


def test_generator_reproduces_cases(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.iterdir() if path.name != "make_cases.py")
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

def test_clean_output():
    messages, failures = read_case("clean.txt")
    assert failures == 0
    assert len(messages) == 1


def test_failures_counted_and_kept():
    messages, failures = read_case("two_failures.txt")
    assert failures == 2
    assert sum("lasted 11.00 cycles" in line for line in messages) == 2


def test_reset_figure():
    assert read_case("reset_clean.txt", "unknown_outputs") == ([], 0)


@pytest.mark.parametrize("name, figure", [
    ("no_figure.txt", "failures"),
    ("two_figures.txt", "failures"),
    ("negative.txt", "failures"),
    ("vvp_error.txt", "failures"),
    ("reset_clean.txt", "failures"),
    ("clean.txt", "unknown_outputs"),
])
def test_bad_output_fails(name, figure):
    with pytest.raises(BenchError):
        read_case(name, figure)


# ---------------------------------------------------------------------------
# Reset test on the RTL
# ---------------------------------------------------------------------------

def run_reset(tmp_path, rtl, capsys):
    status = logic_bench.main(["logic_bench.py", "reset", "--rtl", str(rtl), "--work", str(tmp_path)])
    return status, capsys.readouterr().out.splitlines()


def test_reset_clean_rtl(tmp_path, capsys):
    status, lines = run_reset(tmp_path, RTL, capsys)
    assert status == 0
    assert lines == ["unknown_outputs = 0"]


def test_reset_state_not_cleared(tmp_path, capsys):
    # The state flops keep their value under clear_n. Seven of the eight starts
    # then leave all four outputs unknown. Only the one with the clock running
    # and en and vdd_ok high reaches OFF through the default branch before rst_n falls.
    source = RTL.read_text()
    assert source.count("            state <= OFF;") == 1
    rtl = tmp_path / "wake_seq.sv"
    rtl.write_text(source.replace("            state <= OFF;", "            state <= state;"))
    status, lines = run_reset(tmp_path, rtl, capsys)
    assert status == 0
    assert lines[-1] == "unknown_outputs = 28"
    assert len(lines) == 29


# ---------------------------------------------------------------------------
# A bench that cannot run fails
# ---------------------------------------------------------------------------

def test_missing_simulator(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, lines = run_reset(tmp_path, RTL, capsys)
    assert status == 1
    assert lines == []


def test_missing_source(tmp_path, capsys):
    status, lines = run_reset(tmp_path, tmp_path / "nothing.sv", capsys)
    assert status == 1
    assert lines == []


def test_missing_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "MODEL", tmp_path / "ldo_model.sv")
    status = logic_bench.main(["logic_bench.py", "logic", "--work", str(tmp_path)])
    assert status == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("corner, vdd", [("tt_3v3_27", 3.3), ("ss_3v0_m40", 3.0), ("ff_3v6_85", 3.6)])
def test_corner_supply(corner, vdd):
    assert logic_bench.corner_vdd(corner) == vdd


@pytest.mark.parametrize("corner", ["typical", "tt_27", "nokit_3v3"])
def test_corner_without_supply_fails(corner):
    with pytest.raises(BenchError):
        logic_bench.corner_vdd(corner)


def test_logic_runs_cover_both_clock_ends_and_corners():
    runs = logic_bench.logic_runs()
    wake = {(clock, corner) for tests, clock, corner in runs if tests == "wake"}
    for corner in (logic_bench.TYPICAL,) + logic_bench.SLOW:
        assert (logic_bench.CLK_MIN_MHZ, corner) in wake
        assert (logic_bench.CLK_MAX_MHZ, corner) in wake
    assert logic_bench.CLK_MIN_MHZ < logic_bench.CLK_NOM_MHZ < logic_bench.CLK_MAX_MHZ


# ---------------------------------------------------------------------------
# Logic bench on the RTL and the model
# ---------------------------------------------------------------------------

def model_present():
    return logic_bench.MODEL.is_file() and all(
        (logic_bench.PARAMS / f"{corner}.params").is_file()
        for corner in (logic_bench.TYPICAL,) + logic_bench.SLOW)


@pytest.mark.skipif(not model_present(), reason="the model or its parameter files are not in the tree")
def test_logic_clean_rtl(tmp_path, capsys):
    status = logic_bench.main(["logic_bench.py", "logic", "--work", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[-1] == "failures = 0"
