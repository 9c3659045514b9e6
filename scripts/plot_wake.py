#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_wake.py   wake waveform of one run as a PNG
# ---------------------------------------------------------------------------

import argparse
import sys

from settle import SettleError, read_waveform

ENABLES = ("v(en)", "v(xtop.bias_en)", "v(xtop.amp_en)", "v(xtop.pass_en)", "v(ready)")
LABELS  = ("en", "bias_en", "amp_en", "pass_en", "ready")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave", help="wake.txt of a wake run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        wave = read_waveform(args.wave, ENABLES + ("v(vout)",))
    except SettleError as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = wave["time"] * 1e6
    figure, (logic, output) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.0), dpi=100,
                                           gridspec_kw={"height_ratios": [1, 1.4]})

    # enables stacked, each at its own offset
    for index, (name, label) in enumerate(zip(ENABLES, LABELS)):
        high = max(float(wave[name].max()), 1e-3)
        offset = (len(ENABLES) - 1 - index) * 1.3
        logic.plot(time_us, wave[name] / high + offset, linewidth=1)
        logic.text(time_us[-1] * 1.01, offset + 0.3, label, fontsize=7)
    logic.set_yticks([])
    logic.set_title(args.title, fontsize=8)

    output.plot(time_us, wave["v(vout)"], linewidth=1)
    output.set_xlabel("time (us)")
    output.set_ylabel("vout (V)")
    output.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
