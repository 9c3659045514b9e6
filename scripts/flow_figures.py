#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_figures.py   routing and slack figures from ORFS metrics
# ---------------------------------------------------------------------------
"""The slacks are the flow's final ones, taken with the routed parasitics in a
session that holds both library corners, so each is already the worst of the
slow and fast corners. The flow runs once for each build of the sequencer
(the base macro and the large-capacitor variant). Each build's figures are
printed under its name, and the rows judge the worst of the builds: their
violations added, and the smallest of each slack."""

import argparse
import json
import math
import re
import sys

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SETUP_KEY  = "finish__timing__setup__ws"
HOLD_KEY   = "finish__timing__hold__ws"
BUILD_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class FlowError(Exception):
    pass


def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle, parse_constant=lambda word: word)
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file")
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is not a finite number: {value!r}")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: {key} is not a count: {value!r}")
    return int(value)


def figures(route_path, finish_path):
    route = read_metrics(route_path)
    finish = read_metrics(finish_path)
    return {
        "route_violations": sum(count(route, key, route_path) for key in ROUTE_KEYS),
        "setup_slack_ns":   number(finish, SETUP_KEY, finish_path),
        "hold_slack_ns":    number(finish, HOLD_KEY, finish_path),
    }


def builds(arguments):
    """(name, route, finish) for each build, from NAME ROUTE FINISH triples."""
    if not arguments or len(arguments) % 3 != 0:
        raise FlowError(f"{len(arguments)} arguments, not NAME ROUTE FINISH for each build")
    triples = [tuple(arguments[index:index + 3]) for index in range(0, len(arguments), 3)]
    names = [name for name, _, _ in triples]
    for name in names:
        if not BUILD_NAME.match(name):
            raise FlowError(f"build name {name!r} is not a lower-case word")
    if len(set(names)) != len(names):
        raise FlowError(f"a build is named twice: {' '.join(names)}")
    return triples


def worst(results):
    """Figures of the rows over all builds: violations added, smallest slacks."""
    if not results:
        raise FlowError("no build")
    return {
        "route_violations": sum(result["route_violations"] for result in results),
        "setup_slack_ns":   min(result["setup_slack_ns"] for result in results),
        "hold_slack_ns":    min(result["hold_slack_ns"] for result in results),
    }


def print_figures(result, suffix=""):
    print(f"route_violations{suffix} = {result['route_violations']}")
    print(f"setup_slack_ns{suffix} = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns{suffix} = {result['hold_slack_ns']:.4f}")


def main(argv):
    parser = argparse.ArgumentParser(description="figures of the sequencer's ORFS runs")
    parser.add_argument("builds", nargs="*", metavar="NAME ROUTE FINISH",
                        help="for each build: its name, its detailed routing metrics (5_2_route.json) "
                             "and its final report metrics (6_report.json)")
    args = parser.parse_args(argv[1:])
    try:
        named = [(name, figures(route, finish)) for name, route, finish in builds(args.builds)]
        total = worst([result for _, result in named])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, result in named:
        print_figures(result, f"_{name}")
    print_figures(total)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
