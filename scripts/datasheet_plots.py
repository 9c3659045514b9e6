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


def folder(root, bench, corner, load=None, **params):
    """Run folder of one bench at one corner, named as signoff names it."""
    name = corner if load is None else f"{corner}_iload_{load}"
    for key, value in params.items():
        name += f"_{key}_{value}"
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
        wave = column(os.path.join(folder(root, "load_step", corner, iheld="0.001"), "load_step.txt"), "v(vout)")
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


def edges_plot(plt, root, corner, path):
    """10 ns and 100 ns edges of both variants at one corner, 1 mA held."""
    figure, (fast, slow) = plt.subplots(1, 2, sharey=True, figsize=(6.5, 3.2), dpi=100)
    for variant, label in (("0.0", "60 pF"), ("1.0", "bank, 510 pF")):
        run = folder(root, "load_edge", corner, iheld="0.001", large_cap=variant)
        wave = column(os.path.join(run, "load_edge.txt"), "v(vout)")
        fast.plot(wave["time"] * 1e6, wave["v(vout)"], linewidth=0.8, label=label)
        run = folder(root, "load_step", corner, iheld="0.001", large_cap=variant)
        wave = column(os.path.join(run, "load_step.txt"), "v(vout)")
        slow.plot(wave["time"] * 1e6, wave["v(vout)"], linewidth=0.8, label=label)
    fast.set_xlim(0.5, 8.0)
    fast.set_title("10 ns edges at 1 and 4.5 us", fontsize=8)
    slow.set_xlim(2.5, 10.0)
    slow.set_title("100 ns edges at 3 and 7 us", fontsize=8)
    for axes in (fast, slow):
        axes.set_xlabel("time (us)")
        axes.grid(True, linewidth=0.3)
    fast.set_ylabel("vout (V)")
    fast.legend(fontsize=7)
    figure.suptitle(f"5 mA released and applied, 1 mA held, {corner}", fontsize=8)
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
    parser.add_argument("--edges", help="signoff sim output folder of load_edge and load_step in both variants")
    parser.add_argument("--edge-corner", default="tt_3v3_27")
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
        if args.edges:
            edges_plot(plt, args.edges, args.edge_corner, os.path.join(args.out, "load_edges.png"))
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
