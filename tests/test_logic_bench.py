# ---------------------------------------------------------------------------
# test_logic_bench.py   sequencer reset test and logic bench runner
# ---------------------------------------------------------------------------

import re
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


def rtl_count(name):
    """A count parameter's default in the RTL, the one place that holds it."""
    found = re.findall(rf"parameter int {name} += (\d+),", RTL.read_text())
    assert len(found) == 1, name
    return int(found[0])


BASE_RELEASE  = rtl_count("RELEASE_CYCLES")
LARGE_RELEASE = rtl_count("RELEASE_CYCLES_LARGE")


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
    assert sum("HOLD lasted 3.00 cycles" in line for line in messages) == 2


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
    # then leave pass_en and ready unknown. Only the one with the clock running
    # and en and vdd_ok high reaches OFF through the default branch before rst_n
    # falls. bias_en and amp_en follow rst_n and en, so they are always known.
    # Each of the two builds counts its own 14.
    source = RTL.read_text()
    assert source.count("            state <= OFF;") == 1
    rtl = tmp_path / "wake_seq.sv"
    rtl.write_text(source.replace("            state <= OFF;", "            state <= state;"))
    status, lines = run_reset(tmp_path, rtl, capsys)
    assert status == 0
    assert lines[-1] == "unknown_outputs = 28"
    assert len(lines) == 29
    assert sum(line.startswith("base: reset: ") for line in lines) == 14
    assert sum(line.startswith("large: reset: ") for line in lines) == 14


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
    corners = ["ff_3v6_85", "ss_3v0_m40", "tt_3v3_27"]
    runs = logic_bench.logic_runs(corners)
    wake = {(clock, corner) for tests, clock, corner in runs if tests == "wake"}
    for corner in corners:
        assert (logic_bench.CLK_MIN_MHZ, corner) in wake
        assert (logic_bench.CLK_MAX_MHZ, corner) in wake
    assert [run for run in runs if run[0] == "all"] == [("all", logic_bench.CLK_NOM_MHZ, logic_bench.TYPICAL)]
    assert (logic_bench.CLK_MIN_MHZ, logic_bench.CLK_MAX_MHZ) == (10.0, 21.0)
    assert logic_bench.CLK_MIN_MHZ < logic_bench.CLK_NOM_MHZ < logic_bench.CLK_MAX_MHZ


def test_corners_are_the_parameter_files(tmp_path):
    for corner in ("tt_3v3_27", "ss_3v0_m40", "ff_3v6_85"):
        (tmp_path / f"{corner}.params").write_text("")
    (tmp_path / "detector_tb.sv").write_text("")
    assert logic_bench.model_corners(tmp_path) == ["ff_3v6_85", "ss_3v0_m40", "tt_3v3_27"]


def test_committed_corners():
    assert logic_bench.model_corners(logic_bench.PARAMS) == ["ff_3v6_85", "ss_3v0_85", "ss_3v0_m40", "tt_3v3_27"]


@pytest.mark.parametrize("names", [[], ["ss_3v0_m40.params"], ["tt_3v3_27.txt"]])
def test_no_typical_parameter_file_fails(tmp_path, names):
    for name in names:
        (tmp_path / name).write_text("")
    with pytest.raises(BenchError, match="no tt_3v3_27.params"):
        logic_bench.model_corners(tmp_path)


def test_missing_parameter_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "PARAMS", tmp_path / "none")
    status = logic_bench.main(["logic_bench.py", "logic", "--work", str(tmp_path)])
    assert status == 1
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# Logic bench on the RTL and the model
# ---------------------------------------------------------------------------

def run_logic(tmp_path, rtl, capsys):
    status = logic_bench.main(["logic_bench.py", "logic", "--rtl", str(rtl), "--work", str(tmp_path)])
    return status, capsys.readouterr().out.splitlines()


def test_builds():
    assert logic_bench.BUILDS == (("base", 0), ("large", 1))


def test_logic_clean_rtl(tmp_path, capsys):
    status, lines = run_logic(tmp_path, RTL, capsys)
    assert status == 0
    assert lines[-1] == "failures = 0"
    runs = 1 + 3 * len(logic_bench.model_corners(logic_bench.PARAMS))
    assert BASE_RELEASE == 16
    assert LARGE_RELEASE > BASE_RELEASE
    for build, cycles in (("base", BASE_RELEASE), ("large", LARGE_RELEASE)):
        notes = [line for line in lines if line.startswith(f"{build}: ") and "wake: " in line]
        assert len(notes) == runs
        assert all(f", release {cycles} cycles, " in line for line in notes)


def test_logic_bench_compiles_each_build(tmp_path, capsys):
    run_logic(tmp_path, RTL, capsys)
    assert sorted(path.name for path in tmp_path.glob("logic_*.vvp")) == ["logic_base.vvp", "logic_large.vvp"]


# The large build's count, its selection and the two counts swapped
@pytest.mark.parametrize("old, new, build, message", [
    (f"RELEASE_CYCLES_LARGE = {LARGE_RELEASE},", "RELEASE_CYCLES_LARGE = 16,", "large",
     "large-capacitor release of 16 cycles, not longer than the base 16"),
    ("LARGE_CAP ? RELEASE_CYCLES_LARGE : RELEASE_CYCLES;", "RELEASE_CYCLES;", "large",
     f"RELEASE lasted 16.00 cycles, not {LARGE_RELEASE}"),
    ("LARGE_CAP ? RELEASE_CYCLES_LARGE : RELEASE_CYCLES;", "LARGE_CAP ? RELEASE_CYCLES : RELEASE_CYCLES_LARGE;",
     "base", "first wake: ready never rose"),
])
def test_logic_bench_checks_each_build(tmp_path, capsys, old, new, build, message):
    source = RTL.read_text()
    assert source.count(old) == 1
    rtl = tmp_path / "wake_seq.sv"
    rtl.write_text(source.replace(old, new))
    status, lines = run_logic(tmp_path, rtl, capsys)
    assert status == 0
    assert lines[-1] != "failures = 0"
    assert any(line.startswith(f"{build}: ") and message in line for line in lines)


@pytest.mark.parametrize("old, new, message", [
    ("HOLD_CYCLES          = 2", "HOLD_CYCLES          = 3", "HOLD lasted 3.00 cycles, not 2"),
    ("RELEASE_CYCLES       = 16", "RELEASE_CYCLES       = 2", "ready high with vout"),
    ("assign amp_en  = bias_en;", "assign amp_en  = bias_en & vdd_ok;", "illegal output code 0001"),
    ("assign clear_n = rst_n & en & vdd_ok;", "assign clear_n = rst_n & en;", "while vdd_ok is low"),
])
def test_logic_bench_catches_a_changed_sequencer(tmp_path, capsys, old, new, message):
    source = RTL.read_text()
    assert source.count(old) == 1
    rtl = tmp_path / "wake_seq.sv"
    rtl.write_text(source.replace(old, new))
    status, lines = run_logic(tmp_path, rtl, capsys)
    assert status == 0
    assert lines[-1] != "failures = 0"
    assert any(message in line for line in lines)
