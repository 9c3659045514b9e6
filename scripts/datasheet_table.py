#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_table.py   electrical characteristics from a signoff run
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys

TYPICAL = "tt_3v3_27"

# Sources of the figures
CORE      = "transistors, core extracted"
WHOLE     = "transistors and RTL, core extracted"
AMPLIFIER = "core extracted"
SCHEMATIC = "transistors, schematic"
MODEL     = "model against transistors"

# row, figures whose place contains this, parameter, conditions, source
ROWS = (
    ("vout",             "",            "Output voltage",                  "0 and 5 mA, mean +- 3 sigma of 20 samples", CORE),
    ("iq",               "",            "Quiescent current from vdd",      "no load, 3.3 V, 27 C",                      CORE),
    ("iq_mismatch",      "",            "Quiescent current from vdd",      "no load, mean +- 3 sigma, 20 samples",      CORE),
    ("ipd",              "",            "Power-down current from vdd",     "en low, clock stopped, 3.6 V, 85 C",        WHOLE),
    ("wake",             "",            "Wake time to within 1% of final", "1 mA, from en",                             WHOLE),
    ("wake_mismatch",    "",            "Wake time to within 1% of final", "1 mA, 10 samples, ss_3v0_m40",              WHOLE),
    ("wake_slow_clock",  "",            "Wake time to within 1% of final", "1 mA, clock at 10 MHz",                     WHOLE),
    ("function",         "",            "Output when ready rises",         "1 mA",                                      WHOLE),
    ("wake_overshoot",   "iload=0.0",   "Overshoot in a wake",             "no load",                                   WHOLE),
    ("wake_overshoot",   "iload=0.001", "Overshoot in a wake",             "1 mA",                                      WHOLE),
    ("wake_dip",         "",            "Fall of vout during the rise",    "1 mA",                                      WHOLE),
    ("ready_after_settle", "iload=0.0", "ready after the 1% point",        "no load",                                   WHOLE),
    ("ready_after_settle", "iload=0.001", "ready after the 1% point",      "1 mA",                                      WHOLE),
    ("ready_after_settle_mismatch", "", "ready after the 1% point",        "no load, 10 samples, ff_3v6_85",            WHOLE),
    ("loop_pm",          "iload=0.0",   "Loop phase margin",               "no load, at the amplifier input",           CORE),
    ("loop_pm",          "iload=0.005", "Loop phase margin",               "5 mA, at the amplifier input",              CORE),
    ("loop_gm",          "iload=0.0",   "Loop gain margin",                "no load",                                   CORE),
    ("loop_gm",          "iload=0.005", "Loop gain margin",                "5 mA",                                      CORE),
    ("psrr",             "",            "Supply rejection at 10 kHz",      "1 mA",                                      CORE),
    ("load_release",     "",            "Peak vout, 5 mA released",        "100 ns edge, no load or 1 mA held",         CORE),
    ("load_rise",        "",            "Lowest vout, 5 mA applied",       "100 ns edge, no load or 1 mA held",         CORE),
    ("load_release_mismatch", "",       "Peak vout, 5 mA released",        "20 samples, ss_3v0_m40",                    CORE),
    ("load_rise_mismatch", "",          "Lowest vout, 5 mA applied",       "20 samples, ss_3v0_m40",                    CORE),
    ("load_release_ring", "",           "Lowest vout after a release",     "300 ns after the edge starts",              CORE),
    ("load_rise_ring",   "",            "Highest vout after a rise",       "300 ns after the edge starts",              CORE),
    ("boost_peaking",    "",            "Output impedance peaking",        "boost active, over the 60 pF alone",        CORE),
    ("vdd_dip_peak",     "",            "Peak vout through a vdd dip",     "to 0 V or 1.6 V, 1 us edges, no load",      WHOLE),
    ("vdd_dip_return",   "",            "Output after a vdd dip",          "1 us return, no load",                      WHOLE),
    ("vdd_good_rise",    "",            "vdd-good rising threshold",       "",                                          SCHEMATIC),
    ("vdd_good_fall",    "",            "vdd-good falling threshold",      "",                                          SCHEMATIC),
    ("vdd_good_rise_mismatch", "",      "vdd-good rising threshold",       "mean +- 3 sigma, 10 samples, ss_3v0_m40",    SCHEMATIC),
    ("vdd_good_start",   "",            "vdd-good start",                  "en to vdd_ok",                              SCHEMATIC),
    ("ea_gain",          "",            "Amplifier DC gain",               "at the regulator's gate voltage",           AMPLIFIER),
    ("ea_gain_mismatch", "",            "Amplifier DC gain, mismatch",     "10 samples a corner",                       AMPLIFIER),
    ("ea_ugbw",          "",            "Amplifier unity-gain frequency",  "5 pF",                                      AMPLIFIER),
    ("ref_start",        "",            "Reference start",                 "bias_en to within 5%",                      SCHEMATIC),
    ("ref_ramp_start",   "",            "Reference start on a vdd ramp",   "10 us ramp to 3.6 V",                       SCHEMATIC),
    ("model_wake",       "",            "Model wake error",                "against the transistor wake",               MODEL),
)


class TableError(Exception):
    pass


def read_values(path):
    """signoff's values.csv: row, where, value, unit, netlist."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table (columns {reader.fieldnames})")
        for number, record in enumerate(reader, 2):
            if record["value"] in ("", None):
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: {record['value']}")
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {record['row']} is not finite")
            values.setdefault(record["row"], []).append((value, record["where"], record["unit"]))
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def span(entries):
    """Least, typical and greatest figure of one row; typical is the mean at the typical corner."""
    numbers = [value for value, _, _ in entries]
    typical = [value for value, where, _ in entries if where.split()[0] == TYPICAL]
    middle = sum(typical) / len(typical) if typical else None
    return min(numbers), middle, max(numbers)


def placed(where, place):
    """Whether a figure's place (corner, parameters, samples) holds the word place."""
    return not place or place in where.replace(",", " ").split()


def number(value):
    if value is None:
        return "-"
    return f"{value:.4g}"


def table(values):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"]
    rows = []
    for row, place, parameter, conditions, source in ROWS:
        entries = [entry for entry in values.get(row, []) if placed(entry[1], place)]
        if not entries:
            rows.append([parameter, conditions, "-", "-", "-", "", "not in this run"])
            continue
        least, typical, greatest = span(entries)
        rows.append([parameter, conditions, number(least), number(typical), number(greatest),
                     entries[0][2], source])
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *[line(cells) for cells in rows], rule])


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--command", default="signoff run signoff/regulator.toml")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f".. Generated by scripts/datasheet_table.py from the values of ``{args.command}``.")
    print()
    print(table(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
