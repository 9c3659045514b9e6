#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corner_table.py   worst figure of each row at each corner
# ---------------------------------------------------------------------------
"""Reads the values.csv that signoff sim leaves and the configurations that
hold the rows' limits, and prints an RST table with one line a row and one
column a corner. A row with a lower limit shows its least value at the
corner, one with an upper limit its greatest, and one with both its range."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def read_limits(paths):
    limits = {}
    pending = list(paths)
    seen = set()
    while pending:
        path = Path(pending.pop(0))
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        try:
            config = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}")
        include = config.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for row in config.get("spec", []):
            limits[row["name"]] = (row.get("min"), row.get("max"))
    return limits


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        values = {}
        for number, record in enumerate(reader, 2):
            where = (record["where"] or "").split()
            if not record["row"] or not where:
                raise TableError(f"{path}:{number}: no row or corner")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: not a number: {record['value']}")
            values.setdefault(record["row"], {}).setdefault(where[0], []).append(value)
    if not values:
        raise TableError(f"{path}: no values")
    return values


def worst(values, low, high):
    if low is not None and high is not None:
        return min(values), max(values)
    if low is not None:
        return (min(values),)
    if high is not None:
        return (max(values),)
    raise TableError("a row with neither limit has no worst value")


def missed(figure, low, high):
    return (low is not None and min(figure) < low) or (high is not None and max(figure) > high)


def cell(figure, low, high):
    text = " to ".join(f"{value:.4g}" for value in figure)
    return text + " (missed)" if missed(figure, low, high) else text


def table(values, limits, corners):
    head = ["Row"] + corners
    lines = []
    for row in sorted(values):
        if row not in limits:
            raise TableError(f"row {row} is in no configuration given")
        low, high = limits[row]
        cells = [row]
        for corner in corners:
            figures = values[row].get(corner)
            cells.append(cell(worst(figures, low, high), low, high) if figures else "")
        lines.append(cells)

    widths = [max(len(line[column]) for line in [head] + lines) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(name.ljust(width) for name, width in zip(head, widths)).rstrip(), rule]
    text += ["  ".join(item.ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values")
    parser.add_argument("config", nargs="+")
    parser.add_argument("--corners", required=True, help="comma-separated, in column order")
    args = parser.parse_args(argv)
    try:
        print(table(read_values(args.values), read_limits(args.config), args.corners.split(",")))
    except TableError as error:
        print(f"corner_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
