#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py   wake waveform test cases
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

COLUMNS   = ["time", "v(en)", "v(ready)", "v(vout)"]
STEP      = 20e-9
POINTS    = 251
HIGH      = 1.2
START     = 1.0e-6
TAU       = 200e-9
RIPPLE    = 0.05
PERIOD    = 400e-9


def edge(time, instant):
    """Logic level stepping high in the sample after instant."""
    return np.where(time > instant + STEP / 2, HIGH, 0.0)


def exponential(time):
    return np.where(time > START, HIGH * (1 - np.exp(-(time - START) / TAU)), 0.0)


def overshoot(time):
    # ramp to 1.26 V at 1.3 us, back to 1.2 V at 1.6 us
    rise = 1.26 * (time - START) / 0.3e-6
    fall = 1.26 - 0.06 * (time - 1.3e-6) / 0.3e-6
    shape = np.where(time <= 1.3e-6, rise, np.where(time <= 1.6e-6, fall, HIGH))
    return np.where(time > START, shape, 0.0)


def dips(time, first, second):
    """Ramp to 1.2 V from 1.0 to 1.6 us, then two V-shaped dips of 'first' and
    'second' volts at 1.8 and 2.2 us, each 40 ns down and 40 ns back."""
    ramp = np.clip((time - START) / 0.6e-6, 0.0, 1.0) * HIGH
    for depth, centre in ((first, 1.8e-6), (second, 2.2e-6)):
        ramp = ramp - depth * np.clip(1 - np.abs(time - centre) / 40e-9, 0.0, 1.0)
    return ramp


def ringing(time):
    ripple = RIPPLE * np.sin(2 * np.pi * (time - START) / PERIOD)
    return np.where(time > START, exponential(time) - ripple, 0.0)


def wrdata(columns):
    """Columns as ngspice wrdata writes them with wr_vecnames."""
    lines = ["".join(f" {name:<17}" for name in COLUMNS)]
    lines += ["".join(f" {value: .10e} " for value in row) for row in np.column_stack(columns)]
    return lines


def text(lines):
    return "\n".join(lines) + "\n"


def cases():
    time = np.arange(POINTS) * STEP
    en = edge(time, 200e-9)
    ready_late = edge(time, 2500e-9)
    ready_early = edge(time, 1500e-9)
    ready_settled = edge(time, 2000e-9)
    low = np.zeros(POINTS)
    vout = exponential(time)

    # a stray letter before en at 1.58 us
    garbled = wrdata([time, en, ready_late, vout])
    garbled[80] = garbled[80].replace("   1.2", "  x1.2", 1)

    # vout lost at 1.98 us, written without the sign column
    nonfinite = wrdata([time, en, ready_late, vout])
    nonfinite[100] = "".join(f" {value:.10e} " for value in [time[99], en[99], ready_late[99], np.nan])

    return {
        "exponential_ready_late.txt":  text(wrdata([time, en, ready_late, vout])),
        "exponential_ready_early.txt": text(wrdata([time, en, ready_early, vout])),
        "overshoot.txt":               text(wrdata([time, en, ready_settled, overshoot(time)])),
        "dips_small_first.txt":        text(wrdata([time, en, ready_late, dips(time, 0.01, 0.03)])),
        "dips_large_first.txt":        text(wrdata([time, en, ready_late, dips(time, 0.03, 0.01)])),
        "unsettled.txt":               text(wrdata([time, en, ready_late, ringing(time)])),
        "no_en_edge.txt":              text(wrdata([time, low, ready_late, vout])),
        "en_high_throughout.txt":      text(wrdata([time, low + HIGH, ready_late, vout])),
        "no_ready_edge.txt":           text(wrdata([time, en, low, vout])),
        "garbled.txt":                 text(garbled),
        "nonfinite.txt":               text(nonfinite),
    }


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    for name, content in cases().items():
        (folder / name).write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
