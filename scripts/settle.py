#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py   wake settling time and output at ready
# ---------------------------------------------------------------------------
"""The waveform is ngspice wrdata with one time scale and a header line
naming its columns (wr_singlescale, wr_vecnames)."""

import math
import os
import sys

import numpy as np

BAND         = 0.01
RISE_START   = 0.1
FINAL_WINDOW = 200e-9
FILE_NAME    = "wake.txt"
COLUMNS      = ("v(en)", "v(ready)", "v(vout)")


class SettleError(Exception):
    pass


def read_waveform(path, columns=COLUMNS, scale="time"):
    if not os.path.isfile(path):
        raise SettleError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise SettleError(f"{path}: empty")

    names = lines[0].split()
    if names[0] != scale:
        raise SettleError(f"{path}: the first line names no {scale} column: {lines[0].strip()}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise SettleError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise SettleError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SettleError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 3:
        raise SettleError(f"{path}: fewer than three time points")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SettleError(f"{path}: a value is not finite")

    # ngspice can write a breakpoint more than once, so repeated instants are
    # dropped, while a scale running backwards is an error.
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise SettleError(f"{path}: {scale} does not rise")
    table = table[np.concatenate(([True], step > 0))]
    return {scale: table[:, 0], **{name: table[:, names.index(name)] for name in columns}}


def rising_edge(time, signal, level, after, name):
    """First time after `after` that signal rises through level, interpolated."""
    above = signal >= level
    for index in range(len(time) - 1):
        if time[index + 1] <= after:
            continue
        if not above[index] and above[index + 1]:
            share = (level - signal[index]) / (signal[index + 1] - signal[index])
            crossing = time[index] + share * (time[index + 1] - time[index])
            if crossing > after:
                return crossing
    raise SettleError(f"{name} never rises through {level:.3g} V")


def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def settle(wave):
    time, en, ready, vout = wave["time"], wave["v(en)"], wave["v(ready)"], wave["v(vout)"]

    # en edge at half its high level
    en_high = float(np.max(en))
    if en_high <= 0.0 or en[0] > 0.1 * en_high:
        raise SettleError("en never rises: it holds no low level followed by a high level")
    half = en_high / 2
    t_en = rising_edge(time, en, half, time[0], "en")

    # final output
    window_start = time[-1] - FINAL_WINDOW
    if window_start <= t_en:
        raise SettleError("the run ends less than the final window after the en edge")
    window = time >= window_start
    if np.count_nonzero(window) < 2:
        raise SettleError("fewer than two points in the final window")
    final = float(np.trapezoid(vout[window], time[window]) / (time[window][-1] - time[window][0]))
    if final <= 0.0:
        raise SettleError(f"final vout {final:.4g} V is not positive")

    # last exit from the band, interpolated on the boundary it crosses
    outside = np.abs(vout - final) > BAND * final
    if outside[-1]:
        raise SettleError("vout ends outside the band")
    if not np.any(outside):
        raise SettleError("vout is inside the band throughout, so the run shows no wake")
    last = int(np.flatnonzero(outside)[-1])
    boundary = final * (1 + BAND) if vout[last] > final else final * (1 - BAND)
    share = (boundary - vout[last]) / (vout[last + 1] - vout[last])
    t_settle = time[last] + share * (time[last + 1] - time[last])
    if t_settle <= t_en:
        raise SettleError("vout settles before the en edge")
    if t_settle >= window_start:
        raise SettleError("vout settles only inside the final window, so its final value is not settled")

    # ready edge and output at that instant
    t_ready = rising_edge(time, ready, half, t_en, "ready")

    # the window mean never exceeds the peak, so a negative overshoot is rounding
    after_en = time >= t_en
    overshoot = max(float(np.max(vout[after_en])) - final, 0.0)
    return {
        "t_wake_us":    (t_settle - t_en) * 1e6,
        "vout_ready_v": value_at(time, vout, t_ready),
        "overshoot_mv": overshoot * 1e3,
        "rise_dip_mv":  rise_dip(time, vout, final, t_en) * 1e3,
        "ready_margin_us": (t_ready - t_settle) * 1e6,
        "vout_final_v": final,
    }


def rise_dip(time, vout, final, t_en):
    """Largest fall of vout below its running peak, from its first rise
    through RISE_START of final to the end of the run."""
    rising = np.flatnonzero((time > t_en) & (vout >= RISE_START * final))
    if rising.size == 0:
        raise SettleError(f"vout never rises through {RISE_START:.0%} of its final value")
    rise = vout[rising[0]:]
    return float(np.max(np.maximum.accumulate(rise) - rise))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = settle(read_waveform(os.path.join(folder, FILE_NAME)))
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"settle: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
