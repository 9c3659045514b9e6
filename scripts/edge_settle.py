#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# edge_settle.py   settling time after the 10 ns load edges
# ---------------------------------------------------------------------------
"""The waveform is ngspice wrdata with one time scale and a header line
naming its columns (wr_singlescale, wr_vecnames). v(step) is the switched
load, which falls once (release) and then rises once (rise)."""

import math
import os
import sys

import numpy as np

BAND         = 0.01
FINAL_WINDOW = 0.5e-6
FLAT         = 0.2
FILE_NAME    = "load_edge.txt"
COLUMNS      = ("v(vout)", "v(step)")


class EdgeError(Exception):
    pass


def read_waveform(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise EdgeError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise EdgeError(f"{path}: empty")

    names = lines[0].split()
    if names[0] != "time":
        raise EdgeError(f"{path}: the first line names no time column: {lines[0].strip()}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise EdgeError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise EdgeError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise EdgeError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 3:
        raise EdgeError(f"{path}: fewer than three time points")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise EdgeError(f"{path}: a value is not finite")

    # ngspice can write a breakpoint more than once, so repeated instants are
    # dropped, while time running backwards is an error.
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise EdgeError(f"{path}: time runs backwards")
    table = table[np.concatenate(([True], step > 0))]
    return {"time": table[:, 0], **{name: table[:, names.index(name)] for name in columns}}


def find_edges(time, step):
    """Start of the falling and of the rising edge of the load, in that order."""
    low, high = float(np.min(step)), float(np.max(step))
    if high - low <= 0:
        raise EdgeError("the load never changes")
    half = (low + high) / 2
    above = step >= half
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 2:
        raise EdgeError(f"the load crosses half its step {len(crossings)} times, not twice")
    if not above[0] or above[crossings[0] + 1] or not above[-1]:
        raise EdgeError("the load does not fall first and then rise")

    # walk back from each crossing to the last sample still at the old level
    starts = []
    for index, level in zip(crossings, (high, low)):
        while index > 0 and abs(step[index] - level) > BAND * (high - low):
            index -= 1
        starts.append(float(time[index]))
    return starts


def settle_after(time, vout, start, end):
    """Time from start to the last exit from the band around the mean of the
    final window before end, and whether the window ends settled."""
    window = (time >= end - FINAL_WINDOW) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise EdgeError("fewer than two points in a final window")
    final = float(np.trapezoid(vout[window], time[window]) / (time[window][-1] - time[window][0]))
    if final <= 0:
        raise EdgeError(f"final vout {final:.4g} V is not positive")

    # An output still moving in its final window has no final value, so the
    # edge gets the whole window, which is above any limit this bench serves.
    if np.ptp(vout[window]) > FLAT * BAND * final:
        return end - start, False

    inside = (time > start) & (time <= end)
    outside = inside & (np.abs(vout - final) > BAND * final)
    if not np.any(outside):
        return 0.0, True
    last = int(np.flatnonzero(outside)[-1])
    boundary = final * (1 + BAND) if vout[last] > final else final * (1 - BAND)
    share = (boundary - vout[last]) / (vout[last + 1] - vout[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - start), True


def measure(wave):
    time, vout, step = wave["time"], wave["v(vout)"], wave["v(step)"]
    release, rise = find_edges(time, step)
    if rise - release <= FINAL_WINDOW or time[-1] - rise <= FINAL_WINDOW:
        raise EdgeError("an edge is followed by less than the final window")

    release_end = float(time[time < rise][-1])
    release_s, release_settled = settle_after(time, vout, release, release_end)
    rise_s, rise_settled = settle_after(time, vout, rise, float(time[-1]))
    unsettled = [name for name, settled in (("release", release_settled), ("rise", rise_settled))
                 if not settled]
    return {
        "release_settle_us": release_s * 1e6,
        "rise_settle_us":    rise_s * 1e6,
        "settle_us":         max(release_s, rise_s) * 1e6,
    }, unsettled


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result, unsettled = measure(read_waveform(os.path.join(folder, FILE_NAME)))
    except EdgeError as error:
        print(f"edge_settle: {error}", file=sys.stderr)
        return 1
    for name in unsettled:
        print(f"edge_settle: vout still moves at the end of the {name} window, "
              f"so its settling time is the window's length", file=sys.stderr)
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"edge_settle: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
