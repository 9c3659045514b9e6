# ---------------------------------------------------------------------------
# test_flow_figures.py   routing and slack figures from ORFS metrics
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def figures(route, finish):
    return flow_figures.figures(CASES / route, CASES / finish)


def test_generator_reproduces_cases(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.iterdir() if path.name != "make_cases.py")
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_clean_run():
    result = figures("route_clean.json", "finish_met.json")
    assert result == {"route_violations": 0, "setup_slack_ns": 25.8967, "hold_slack_ns": 0.1022}


def test_violations_add_drc_and_antenna():
    # 3 DRC errors and 2 antenna nets, so either one alone gives 3 or 2
    assert figures("route_dirty.json", "finish_met.json")["route_violations"] == 5


def test_negative_slack_kept_and_not_swapped():
    result = figures("route_clean.json", "finish_missed.json")
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == -0.03


def run(capsys, *arguments):
    status = flow_figures.main(["flow_figures.py"] + [str(CASES / word) if word.endswith(".json") else word
                                                      for word in arguments])
    return status, capsys.readouterr().out.splitlines()


def test_printed_figures(capsys):
    status, lines = run(capsys, "base", "route_dirty.json", "finish_missed.json")
    assert status == 0
    assert lines == [
        "route_violations_base = 5",
        "setup_slack_ns_base = -0.2500",
        "hold_slack_ns_base = -0.0300",
        "route_violations = 5",
        "setup_slack_ns = -0.2500",
        "hold_slack_ns = -0.0300",
    ]


def test_two_builds_each_printed_and_worst_judged(capsys):
    status, lines = run(capsys, "base", "route_clean.json", "finish_met.json",
                        "large", "route_dirty.json", "finish_mixed.json")
    assert status == 0
    assert lines == [
        "route_violations_base = 0",
        "setup_slack_ns_base = 25.8967",
        "hold_slack_ns_base = 0.1022",
        "route_violations_large = 5",
        "setup_slack_ns_large = 3.5000",
        "hold_slack_ns_large = 0.5000",
        "route_violations = 5",
        "setup_slack_ns = 3.5000",
        "hold_slack_ns = 0.1022",
    ]


def test_worst_adds_violations_and_takes_smallest_slacks():
    # setup from one build, hold from the other: the larger slack, or one
    # build's pair, would give 25.8967 or 0.5
    results = [figures("route_dirty.json", "finish_met.json"), figures("route_dirty.json", "finish_mixed.json")]
    assert flow_figures.worst(results) == {"route_violations": 10, "setup_slack_ns": 3.5, "hold_slack_ns": 0.1022}


def test_worst_of_no_build_fails():
    with pytest.raises(FlowError):
        flow_figures.worst([])


@pytest.mark.parametrize("arguments", [
    [],
    ["route_clean.json", "finish_met.json"],
    ["base", "route_clean.json", "finish_met.json", "large", "route_clean.json"],
    ["base", "route_clean.json", "finish_met.json", "base", "route_clean.json", "finish_met.json"],
    ["Base", "route_clean.json", "finish_met.json"],
    ["route_clean.json", "route_clean.json", "finish_met.json"],
])
def test_bad_builds_fail(capsys, arguments):
    status, lines = run(capsys, *arguments)
    assert status == 1
    assert lines == []


def test_one_bad_build_fails_all(capsys):
    status, lines = run(capsys, "base", "route_clean.json", "finish_met.json",
                        "large", "route_clean.json", "garbled.json")
    assert status == 1
    assert lines == []


# ---------------------------------------------------------------------------
# Bad input fails
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("route, finish", [
    ("no_such_file.json", "finish_met.json"),
    ("route_clean.json", "no_such_file.json"),
    ("route_clean.json", "garbled.json"),
    ("route_clean.json", "missing_hold.json"),
    ("route_clean.json", "nonfinite.json"),
    ("route_text.json", "finish_met.json"),
    ("finish_met.json", "finish_met.json"),
])
def test_bad_input_fails(route, finish):
    with pytest.raises(FlowError):
        figures(route, finish)
    assert flow_figures.main(["flow_figures.py", "base", str(CASES / route), str(CASES / finish)]) == 1
