#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py   sequencer reset test and self-checking bench
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL         = ROOT / "rtl" / "wake_seq.sv"
MODEL       = ROOT / "model" / "ldo_model.sv"
PARAMS      = ROOT / "tests" / "cases" / "model"
RESET_BENCH = ROOT / "benches" / "logic" / "wake_seq_reset_tb.sv"
LOGIC_BENCH = ROOT / "benches" / "logic" / "wake_seq_tb.sv"

# Clock range of the datasheet, checked at both ends and at the nominal
# clock. ready comes RELEASE_CYCLES (16) after pass_en, 0.76 us at 21 MHz.
# In the make model-params run the transistor wake at ss_3v0_m40 (blocks as
# schematics, ea_core extracted) reached 1% 0.75 us after en at 20 MHz,
# about 0.40 us after pass_en.
CLK_MIN_MHZ = 10.0
CLK_NOM_MHZ = 20.0
CLK_MAX_MHZ = 21.0

TYPICAL = "tt_3v3_27"

# Builds of the sequencer, each with its own release count: the base macro
# and the large-capacitor variant (large_cap = 1), which waits the RTL's
# RELEASE_CYCLES_LARGE instead. Both benches run on each, and
# their failures and unknown outputs add up. The parameter files hold the
# base macro alone, so the large build's ready band is checked against the
# base output; its own timing is checked in full.
BUILDS = (("base", 0), ("large", 1))

TIME_OUT = 300
FIGURE   = re.compile(r"^(\w+) = (-?\d+)$")
MESSAGE  = re.compile(r"^(logic|reset|wake): ")
TRAILER  = re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(\w+\)$")
SUPPLY   = re.compile(r"^[a-z]+_(\d+)v(\d+)_\w+$")


class BenchError(Exception):
    pass


def work_folder(argument):
    if argument:
        folder = Path(argument)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    else:
        folder = ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(top, sources, output, large_cap=0):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source}: no such file")
    command = (["iverilog", "-g2012", "-s", top, f"-P{top}.LARGE_CAP={large_cap}", "-o", str(output)]
               + [str(source) for source in sources])
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_OUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")


def simulate(image, plusargs, label):
    if shutil.which("vvp") is None:
        raise BenchError("vvp is not installed")
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + plusargs,
                                capture_output=True, text=True, timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label}: the simulation ran past {TIME_OUT} s")
    if result.returncode != 0:
        raise BenchError(f"{label}: vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def read_output(text, figure, label):
    """Messages and the one figure of a run. Any other line is an error,
    so that a simulator complaint never passes for a clean run."""
    messages = []
    values = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line or TRAILER.match(line):
            continue
        if MESSAGE.match(line):
            messages.append(line)
            continue
        match = FIGURE.match(line)
        if match and match.group(1) == figure:
            values.append(int(match.group(2)))
            continue
        raise BenchError(f"{label}: unexpected simulator output: {line}")
    if len(values) != 1:
        raise BenchError(f"{label}: {len(values)} lines of {figure}, not one")
    if values[0] < 0:
        raise BenchError(f"{label}: {figure} is negative")
    return messages, values[0]


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def reset_test(work, rtl):
    total = 0
    for build, large_cap in BUILDS:
        image = work / f"reset_{build}.vvp"
        label = f"reset, {build} build"
        compile_bench("wake_seq_reset_tb", [rtl, RESET_BENCH], image, large_cap)
        messages, unknown = read_output(simulate(image, [], label), "unknown_outputs", label)
        for line in messages:
            print(f"{build}: {line}")
        total += unknown
    print(f"unknown_outputs = {total}")


def corner_vdd(corner):
    """Supply from a corner's name: ss_3v0_m40 runs at 3.0 V."""
    match = SUPPLY.match(corner)
    if not match:
        raise BenchError(f"corner {corner} names no supply")
    return float(f"{match.group(1)}.{match.group(2)}")


def model_corners(folder):
    """Corners whose parameter files are committed, the typical one among them."""
    corners = sorted(path.stem for path in Path(folder).glob("*.params"))
    if TYPICAL not in corners:
        raise BenchError(f"{folder}: no {TYPICAL}.params among {len(corners)} parameter files")
    return corners


def logic_runs(corners):
    runs = [("all", CLK_NOM_MHZ, TYPICAL)]
    for corner in corners:
        for clock in (CLK_MIN_MHZ, CLK_NOM_MHZ, CLK_MAX_MHZ):
            runs.append(("wake", clock, corner))
    return runs


def logic_bench(work, rtl):
    runs = logic_runs(model_corners(PARAMS))
    failures = 0
    for build, large_cap in BUILDS:
        image = work / f"logic_{build}.vvp"
        compile_bench("wake_seq_tb", [rtl, MODEL, LOGIC_BENCH], image, large_cap)
        for tests, clock, corner in runs:
            params = PARAMS / f"{corner}.params"
            if not params.is_file():
                raise BenchError(f"{params}: no such file")
            label = f"{build} build, {corner} at {clock:g} MHz"
            plusargs = [f"+tests={tests}", f"+clk_mhz={clock}", f"+vdd={corner_vdd(corner)}",
                        f"+model_params={params}"]
            messages, count = read_output(simulate(image, plusargs, label), "failures", label)
            for line in messages:
                print(f"{build}: {corner}: {line}")
            failures += count

    print(f"clk_min_mhz = {CLK_MIN_MHZ:g}")
    print(f"clk_max_mhz = {CLK_MAX_MHZ:g}")
    print(f"failures = {failures}")


def main(argv):
    parser = argparse.ArgumentParser(description="wake_seq reset test and logic bench")
    parser.add_argument("bench", choices=["reset", "logic"])
    parser.add_argument("--rtl", default=str(RTL), help="sequencer source")
    parser.add_argument("--work", help="folder for the compiled benches")
    args = parser.parse_args(argv[1:])

    try:
        work = work_folder(args.work)
        if args.bench == "reset":
            reset_test(work, Path(args.rtl))
        else:
            logic_bench(work, Path(args.rtl))
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
