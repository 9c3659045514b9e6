#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py   datasheet curves from one set of bench runs
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

import loop_margins
from settle import SettleError, read_waveform


class PlotError(Exception):
    pass


def folder(root, bench, corner, load=None):
    name = corner if load is None else f"{corner}_iload_{load}"
    path = os.path.join(root, "spec", bench, name)
    if not os.path.isdir(path):
        raise PlotError(f"{path}: no such run")
    return path


def column(path, name, scale="time"):
    try:
        return read_waveform(path, (name,), scale)
    except SettleError as error:
        raise PlotError(str(error))


def phase_from_low_frequency(gain):
    """Loop phase in degrees, near 0 at low frequency for negative feedback, as loop_margins takes it."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def loop_plot(plt, root, corners, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    for corner in corners:
        for load in ("0.0", "0.005"):
            run = folder(root, "loop", corner, load)
            try:
                frequency, gain = loop_margins.loop_gain(
                    loop_margins.read_run(os.path.join(run, "tian_v.txt")),
                    loop_margins.read_run(os.path.join(run, "tian_i.txt")))
            except loop_margins.ProbeError as error:
                raise PlotError(f"{run}: {error}")
            label = f"{corner}, {float(load) * 1e3:g} mA"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1, label=label)
            phase.semilogx(frequency, phase_from_low_frequency(gain), linewidth=1)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.axhline(0, color="k", linewidth=0.5)
    magnitude.legend(fontsize=6, ncol=2)
    phase.set_ylabel("phase (deg)")
    phase.axhline(-180, color="k", linewidth=0.5)
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def psrr_plot(plt, root, corners, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in corners:
        wave = column(os.path.join(folder(root, "psrr", corner, "0.001"), "psrr.txt"), "rejection_db", "frequency")
        axes.semilogx(wave["frequency"], wave["rejection_db"], linewidth=1, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def load_step_plot(plt, root, corners, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in corners:
        wave = column(os.path.join(folder(root, "load_step", corner), "load_step.txt"), "v(vout)")
        axes.plot(wave["time"] * 1e6, wave["v(vout)"], linewidth=0.8, label=corner)
    axes.set_xlim(2.5, 10.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title("5 mA released at 3 us and applied at 7 us, 100 ns edges, 1 mA held", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def noise_plot(plt, root, corners, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in corners:
        wave = column(os.path.join(folder(root, "noise", corner), "noise.txt"), "onoise_spectrum", "frequency")
        axes.loglog(wave["frequency"], wave["onoise_spectrum"] * 1e9, linewidth=1, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("root", help="signoff sim output folder")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(args.out, exist_ok=True)
    try:
        loop_plot(plt, args.root, corners, os.path.join(args.out, "loop_gain.png"))
        psrr_plot(plt, args.root, corners, os.path.join(args.out, "psrr.png"))
        load_step_plot(plt, args.root, corners, os.path.join(args.out, "load_step.png"))
        noise_plot(plt, args.root, corners, os.path.join(args.out, "noise.png"))
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
