#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py   real-number model against transistors on wake
# ---------------------------------------------------------------------------
"""Command bench `model` of signoff/regulator.toml. Every file it writes goes
to $SIGNOFF_DIR."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import settle  # noqa: E402

BENCHES    = ROOT / "benches" / "model"
WAKE_DECK  = ROOT / "benches" / "wake.sp"
SEQUENCER  = ROOT / "rtl" / "wake_seq.sv"
MODEL      = ROOT / "model" / "ldo_model.sv"
DRIVER     = BENCHES / "wake_tb.sv"

SEQUENCER_IMAGE = ROOT / "build" / "wake_seq.vvp"
LOCAL_IMAGE     = "wake_seq.vvp"
WAKE_SECONDS    = 1200

LOAD_STEP_A   = 5e-3
WAKE_LOAD_A   = 1e-3
LOW_PHASE_DEG = 10.0

BAND = 0.01

BLOCK_FIGURES    = ("ref_start_s", "ramp_s", "release_settle_s")
DETECTOR_FIGURES = ("ok_start_s", "vdd_fall_v", "vdd_rise_v", "ok_before_v")
STATIC_FIGURES   = ("vdd_v", "vref_v", "divider_ratio", "vout0_v", "vout5_v", "psrr_10k_db")

PARAMETERS = ("vdd_v", "vref_v", "divider_ratio", "offset_v", "load_reg_ohm", "line_gain",
              "ref_start_s", "ramp_s", "track_tau_s", "ok_start_s", "vdd_fall_v", "vdd_rise_v",
              "rejection_zero_hz", "rejection_peak_hz", "rejection_q")


class ModelError(Exception):
    pass


class SimulationHung(ModelError):
    pass


# ---------------------------------------------------------------------------
# Reading simulator output
# ---------------------------------------------------------------------------

def read_figures(text, names, source):
    """Last value printed as 'name = number' for each name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{source}: {match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no figure {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not finite")
    return found


def read_response(path):
    """Frequency and complex response from ngspice wrdata with one scale."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 2 or lines[0].split()[0] != "frequency":
        raise ModelError(f"{path}: the first line names no frequency column")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 3:
            raise ModelError(f"{path}:{number}: {len(words)} values, expected frequency, real and imaginary")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line.strip()}")
    table = np.array(rows)
    if len(table) < 5:
        raise ModelError(f"{path}: fewer than five frequencies")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise ModelError(f"{path}: frequencies are not positive and rising")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# ---------------------------------------------------------------------------
# Supply rejection: low-frequency gain, zero, pole pair
# ---------------------------------------------------------------------------

def rejection_fit(frequency, response):
    """vout / vdd as g (1 + jf/fz) / (1 - (f/fp)^2 + jf/(Q fp)).

    g is the signed value at the lowest frequency, fz where the magnitude
    has risen by 3 dB, fp the first peak above fz, and Q follows from the
    peak's height.
    """
    magnitude = np.abs(response)
    low = response[0]
    if magnitude[0] == 0.0:
        raise ModelError("the response is zero at the lowest frequency")
    phase = abs(math.degrees(math.atan2(low.imag, low.real)))
    if min(phase, 180.0 - phase) > LOW_PHASE_DEG:
        raise ModelError(f"the phase at the lowest frequency is {phase:.0f} degrees, so the sweep starts above the zero")

    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)

    # zero: 3 dB above the low-frequency value
    level = log_m[0] + math.log10(math.sqrt(2.0))
    above = np.flatnonzero(log_m >= level)
    if len(above) == 0 or above[0] == 0:
        raise ModelError("the response never rises 3 dB above its low-frequency value")
    index = int(above[0])
    share = (level - log_m[index - 1]) / (log_m[index] - log_m[index - 1])
    zero_hz = 10 ** (log_f[index - 1] + share * (log_f[index] - log_f[index - 1]))

    # pole pair: first maximum above the zero, refined by a parabola in log-log
    peak = None
    for k in range(index, len(magnitude) - 1):
        if magnitude[k + 1] < magnitude[k]:
            peak = k
            break
    if peak is None or peak == 0:
        raise ModelError("the response has no peak above its zero")
    around = slice(peak - 1, peak + 2)
    curve = np.polyfit(log_f[around], log_m[around], 2)
    if curve[0] >= 0:
        raise ModelError("the response's peak is not a maximum")
    vertex = min(max(-curve[1] / (2 * curve[0]), log_f[peak - 1]), log_f[peak + 1])
    top = float(np.polyval(curve, vertex))
    peak_hz = 10 ** vertex

    gain = float(low.real)
    quality = 10 ** top / (abs(gain) * math.sqrt(1.0 + (peak_hz / zero_hz) ** 2))
    return {"line_gain": gain, "rejection_zero_hz": float(zero_hz),
            "rejection_peak_hz": float(peak_hz), "rejection_q": float(quality)}


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def lagged_ramp_error(time_s, ramp_s, tau_s):
    """Shortfall, as a share of the final value, of a first-order lag of tau_s
    behind a linear ramp from 0 to 1 over ramp_s, time_s after the ramp starts."""
    if time_s <= ramp_s:
        return 1.0 - (time_s - tau_s * (1.0 - math.exp(-time_s / tau_s))) / ramp_s
    return tau_s / ramp_s * (1.0 - math.exp(-ramp_s / tau_s)) * math.exp(-(time_s - ramp_s) / tau_s)


def track_lag(ramp_s, settle_s):
    """Lag whose ramp comes within BAND of its final value settle_s after the
    ramp starts. The shortfall at a given time rises with the lag, so the lag
    is found by bisection between a thousandth and ten times the ramp."""
    if not (math.isfinite(ramp_s) and math.isfinite(settle_s)) or ramp_s <= 0:
        raise ModelError(f"ramp of {ramp_s} s and settling at {settle_s} s are not usable")
    low, high = 1e-3 * ramp_s, 10.0 * ramp_s
    if not lagged_ramp_error(settle_s, ramp_s, low) < BAND < lagged_ramp_error(settle_s, ramp_s, high):
        raise ModelError(f"no lag of {low:.3g} to {high:.3g} s settles a {ramp_s:.3g} s ramp "
                         f"within {BAND:.0%} at {settle_s:.3g} s")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if lagged_ramp_error(settle_s, ramp_s, middle) > BAND:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def detector_parameters(figures, vdd, dvdd):
    """Start and thresholds of the vdd-good detector, checked for sense."""
    if figures["ok_before_v"] >= dvdd / 2:
        raise ModelError(f"vdd_ok is at {figures['ok_before_v']:.3g} V before en rises")
    if figures["ok_start_s"] <= 0:
        raise ModelError(f"vdd_ok rises {figures['ok_start_s']:.3g} s after en, not later")
    if not 0 < figures["vdd_fall_v"] < figures["vdd_rise_v"] < vdd:
        raise ModelError(f"thresholds {figures['vdd_fall_v']:.4g} V falling and {figures['vdd_rise_v']:.4g} V "
                         f"rising are not in order below {vdd:g} V")
    return {name: figures[name] for name in ("ok_start_s", "vdd_fall_v", "vdd_rise_v")}


def model_parameters(static, blocks, detector, rejection):
    vout_ideal = static["vref_v"] / static["divider_ratio"]
    params = {
        "vdd_v":         static["vdd_v"],
        "vref_v":        static["vref_v"],
        "divider_ratio": static["divider_ratio"],
        "offset_v":      static["vout0_v"] - vout_ideal,
        "load_reg_ohm":  (static["vout5_v"] - static["vout0_v"]) / LOAD_STEP_A,
        "ref_start_s":   blocks["ref_start_s"],
        "ramp_s":        blocks["ramp_s"],
        "track_tau_s":   track_lag(blocks["ramp_s"], blocks["release_settle_s"]),
        **detector,
        **rejection,
    }
    return {name: params[name] for name in PARAMETERS}


def write_params(path, corner, params):
    for name, value in params.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
    width = max(len(name) for name in params)
    rule = "# " + "-" * 75
    lines = [
        rule,
        f"# {corner}.params   ldo_model parameters at {corner}",
        rule,
        "# Generated by scripts/model_bench.py in the signoff bench model. The",
        "# copies in tests/cases/model are written by make model-params.",
        "",
        *(f"{name:<{width}} = {value:.6e}" for name, value in params.items()),
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def wake_error_pct(model_us, spice_us):
    if not (math.isfinite(model_us) and math.isfinite(spice_us)) or spice_us <= 0 or model_us <= 0:
        raise ModelError(f"wake times {model_us} and {spice_us} us are not both positive")
    return abs(model_us - spice_us) / spice_us * 100.0


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def expand_deck(text, folder, substitutions):
    """Placeholders replaced, and every relative .include inlined from folder."""
    for key, value in substitutions.items():
        text = text.replace(key, value)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            target = (folder / words[1]).resolve()
            if not target.is_file():
                raise ModelError(f"{folder}: included file {words[1]} is missing")
            lines.append(expand_deck(target.read_text(), target.parent, substitutions))
        else:
            lines.append(line)
    return "\n".join(lines)


def wake_deck(header, netlist, substitutions):
    """benches/wake.sp with the corner's models and cells ahead of its circuit."""
    title, _, rest = WAKE_DECK.read_text().partition("\n")
    body = expand_deck(rest, WAKE_DECK.parent, substitutions)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def run(command, log, folder, seconds=None):
    with open(log, "w") as handle:
        try:
            status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=seconds).returncode
        except subprocess.TimeoutExpired:
            raise SimulationHung(f"{' '.join(map(str, command))} ran past {seconds} s, see {log}")
        except OSError as error:
            raise ModelError(f"{command[0]}: {error}")
    text = Path(log).read_text()
    if status != 0:
        raise ModelError(f"{' '.join(map(str, command))} exited with {status}, see {log}")
    return text


def ngspice(deck_text, name, folder, seconds=None):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    text = run(["ngspice", "-b", str(deck)], log, folder, seconds)
    errors = [line for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "unable to open" in line.lower()]
    if errors:
        raise ModelError(f"{log}: {errors[0].strip()}")
    return text


def wake_figures(path):
    try:
        return settle.settle(settle.read_waveform(path))
    except settle.SettleError as error:
        raise ModelError(f"{Path(path).name}: {error}")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DVDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    substitutions = {"$SIGNOFF_HEADER": env["SIGNOFF_HEADER"],
                     "$SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
                     "$ROOT": str(ROOT)}

    # outputs of an earlier run must not stand in for a failed one
    for name in ("rejection.txt", "model_wake.txt", settle.FILE_NAME):
        (folder / name).unlink(missing_ok=True)

    # block figures
    text = ngspice(expand_deck((BENCHES / "blocks.sp").read_text(), BENCHES, substitutions), "blocks", folder)
    blocks = read_figures(text, BLOCK_FIGURES, "blocks.log")
    text = ngspice(expand_deck((BENCHES / "detector.sp").read_text(), BENCHES, substitutions), "detector", folder)
    detector = detector_parameters(read_figures(text, DETECTOR_FIGURES, "detector.log"),
                                   float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_DVDD"]))
    text = ngspice(expand_deck((BENCHES / "ldo_static.sp").read_text(), BENCHES, substitutions), "ldo_static", folder)
    static = read_figures(text, STATIC_FIGURES, "ldo_static.log")
    rejection = rejection_fit(*read_response(folder / "rejection.txt"))

    params = model_parameters(static, blocks, detector, rejection)
    params_path = folder / f"{corner}.params"
    write_params(params_path, corner, params)

    # model wake
    image = folder / "model_wake.vvp"
    run(["iverilog", "-g2012", "-s", "wake_tb", "-o", str(image), str(MODEL), str(DRIVER), str(SEQUENCER)],
        folder / "iverilog.log", folder)
    text = run(["vvp", "-n", str(image), f"+model_params={params_path}", f"+vdd={env['SIGNOFF_VDD']}",
                f"+dvdd={env['SIGNOFF_DVDD']}", f"+iload={WAKE_LOAD_A}", "+wave=model_wake.txt"],
               folder / "vvp.log", folder)
    model_rejection = read_figures(text, ("model_psrr_10k_db",), "vvp.log")
    model = wake_figures(folder / "model_wake.txt")

    # transistor wake
    # ngspice lowercases the strings of a .model line, so the sequencer image
    # is copied into the run folder and named there by a lowercase relative
    # path, as signoff does for its own decks. With a path holding capitals
    # the image is not found, and the run stops or hangs.
    shutil.copyfile(SEQUENCER_IMAGE, folder / LOCAL_IMAGE)
    deck = wake_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], substitutions)
    if str(SEQUENCER_IMAGE) not in deck:
        raise ModelError(f"{WAKE_DECK.name}: the sequencer image {SEQUENCER_IMAGE} is not named")
    deck = deck.replace(str(SEQUENCER_IMAGE), LOCAL_IMAGE)
    ngspice(deck, "wake", folder, WAKE_SECONDS)
    spice = wake_figures(folder / settle.FILE_NAME)

    return {
        "wake_error_pct":     wake_error_pct(model["t_wake_us"], spice["t_wake_us"]),
        "model_wake_us":      model["t_wake_us"],
        "spice_wake_us":      spice["t_wake_us"],
        "model_vout_v":       model["vout_final_v"],
        "spice_vout_v":       spice["vout_final_v"],
        "model_psrr_10k_db":  model_rejection["model_psrr_10k_db"],
        "spice_psrr_10k_db":  static["psrr_10k_db"],
    }


def main():
    try:
        figures = bench()
    except (ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
