#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py   load-edge waveform test cases
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

COLUMNS  = ["time", "v(vout)", "v(step)"]
STEP     = 10e-9
POINTS   = 801
OUTPUT   = 1.2
RELEASE  = 1.0e-6
RISE     = 4.5e-6
EDGE     = 10e-9


def load(time):
    """5 mA falling at 1 us and rising at 4.5 us, each in 10 ns."""
    fall = np.clip((time - RELEASE) / EDGE, 0.0, 1.0)
    rise = np.clip((time - RISE) / EDGE, 0.0, 1.0)
    return 5.0 * (1 - fall + rise)


def recovery(time, start, peak, tau):
    """Deviation jumping to peak volts at start and decaying with tau."""
    after = time > start
    return np.where(after, peak * np.exp(-np.where(after, time - start, 0.0) / tau), 0.0)


def response(time, release_tau, rise_tau):
    # 60 mV up after the release, 50 mV down after the rise
    return (OUTPUT + recovery(time, RELEASE, 0.06, release_tau)
            - recovery(time, RISE, 0.05, rise_tau))


def drifting(time):
    # after the release vout falls from 1.9 V at 28 mV/us and never settles
    fall = np.clip(1.9 - 0.028e6 * (time - RELEASE), OUTPUT, None)
    vout = np.where(time >= RELEASE, fall, OUTPUT)
    return vout - recovery(time, RISE, 0.05, 100e-9)


def wrdata(columns):
    """Columns as ngspice wrdata writes them with wr_vecnames."""
    lines = ["".join(f" {name:<17}" for name in COLUMNS)]
    lines += ["".join(f" {value: .10e} " for value in row) for row in np.column_stack(columns)]
    return lines


def text(lines):
    return "\n".join(lines) + "\n"


def cases():
    time = np.arange(POINTS) * STEP
    step = load(time)
    slow_release = response(time, 300e-9, 100e-9)

    # the release edge's first point written twice, as ngspice does at a breakpoint
    repeated = wrdata([time, slow_release, step])
    index = int(round(RELEASE / STEP)) + 1
    repeated.insert(index + 1, repeated[index])

    # a stray letter in vout at 2 us
    garbled = wrdata([time, slow_release, step])
    garbled[201] = garbled[201].replace(" 1.2", " x1.2", 1)

    # time running backwards at 3 us
    backwards = wrdata([time, slow_release, step])
    backwards[301], backwards[302] = backwards[302], backwards[301]

    flat = np.full(POINTS, OUTPUT)
    return {
        "slow_release.txt":  text(wrdata([time, slow_release, step])),
        "slow_rise.txt":     text(wrdata([time, response(time, 100e-9, 300e-9), step])),
        "repeated_time.txt": text(repeated),
        "no_deviation.txt":  text(wrdata([time, flat, step])),
        "drifting.txt":      text(wrdata([time, drifting(time), step])),
        "no_edge.txt":       text(wrdata([time, slow_release, np.full(POINTS, 5.0)])),
        "rise_first.txt":    text(wrdata([time, slow_release, 5.0 - step])),
        "garbled.txt":       text(garbled),
        "backwards.txt":     text(backwards),
    }


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    for name, content in cases().items():
        (folder / name).write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
