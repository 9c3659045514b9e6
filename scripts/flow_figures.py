#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_figures.py   routing and slack figures from ORFS metrics
# ---------------------------------------------------------------------------
"""The slacks are the flow's final ones, taken with the routed parasitics in a
session that holds both library corners, so each is already the worst of the
slow and fast corners."""

import argparse
import json
import math
import sys

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SETUP_KEY  = "finish__timing__setup__ws"
HOLD_KEY   = "finish__timing__hold__ws"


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


def main(argv):
    parser = argparse.ArgumentParser(description="figures of the sequencer's ORFS run")
    parser.add_argument("route", help="detailed routing metrics (5_2_route.json)")
    parser.add_argument("finish", help="final report metrics (6_report.json)")
    args = parser.parse_args(argv[1:])
    try:
        result = figures(args.route, args.finish)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
