#!/usr/bin/env python3
"""Figures of the sequencer's flow run: route violations and worst slacks.

Usage: flow_figures.py ROUTE_JSON REPORT_JSON SLOW_LOG FAST_LOG

The two JSON files are the metrics logs of the flow's route and final report
stages, and each LOG is what flow/time_corner.tcl wrote at that corner. Exits
non-zero on anything it cannot read.
"""

import json
import math
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"
SIZE_KEYS = (
    ("cells", "finish__design__instance__count__stdcell"),
    ("cell_area_um2", "finish__design__instance__area__stdcell"),
    ("die_area_um2", "finish__design__die__area"),
)
CHECKS = ("setup", "hold")


class FigureError(Exception):
    pass


def metrics(text, stage):
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{stage} log is not JSON: {error}") from None
    if not isinstance(values, dict):
        raise FigureError(f"{stage} log holds no metrics")
    return values


def metric(values, key, stage, integer=False):
    if key not in values:
        raise FigureError(f"{stage} log has no {key}")
    value = values[key]
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or value < 0:
        raise FigureError(f"{key} is {value!r}, not a {'count' if integer else 'size'}")
    return value


def route_violations(text):
    return metric(metrics(text, "route"), ROUTE_KEY, "route", integer=True)


def sizes(text):
    values = metrics(text, "report")
    return [(name, metric(values, key, "report")) for name, key in SIZE_KEYS]


def corner_slacks(text, corner):
    """Worst slack and its endpoint for each check, from one corner's log."""
    seen_corner = None
    done = False
    warnings = None
    worst = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if done:
            raise FigureError(f"line {number}: text after 'done'")
        key = words[0]
        if key == "corner" and len(words) == 2:
            seen_corner = words[1]
        elif key == "end" and len(words) == 4 and words[1] in CHECKS:
            check, endpoint, value = words[1:]
            try:
                slack = float(value)
            except ValueError:
                raise FigureError(f"line {number}: slack {value!r} is not a number") from None
            if not math.isfinite(slack):
                raise FigureError(f"line {number}: slack {value!r} is not finite")
            if check not in worst or slack < worst[check][0]:
                worst[check] = (slack, endpoint)
        elif key == "warnings" and len(words) == 2 and words[1].isdigit():
            warnings = int(words[1])
        elif key == "warning":
            continue
        elif key == "done" and len(words) == 1:
            done = True
        else:
            raise FigureError(f"line {number}: cannot read {line.strip()!r}")

    if seen_corner != corner:
        raise FigureError(f"log is for corner {seen_corner!r}, not {corner!r}")
    if not done:
        raise FigureError(f"{corner} log stops before 'done'")
    if warnings is None:
        raise FigureError(f"{corner} log has no constraint check")
    if warnings:
        raise FigureError(f"{corner}: check_setup found {warnings} problems (unconstrained or unclocked)")
    for check in CHECKS:
        if check not in worst:
            raise FigureError(f"{corner} log has no {check} endpoint")
    return worst


def figures(route_text, report_text, slow_text, fast_text):
    slow = corner_slacks(slow_text, "slow")
    fast = corner_slacks(fast_text, "fast")
    rows = [
        ("route_violations", route_violations(route_text), None),
        ("setup_slack_ns", slow["setup"][0], slow["setup"][1]),
        ("hold_slack_ns", fast["hold"][0], fast["hold"][1]),
        ("setup_slack_fast_ns", fast["setup"][0], fast["setup"][1]),
        ("hold_slack_slow_ns", slow["hold"][0], slow["hold"][1]),
    ]
    return rows + [(name, value, None) for name, value in sizes(report_text)]


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(str(error)) from None


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        rows = figures(*(read(path) for path in argv[1:]))
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value, endpoint in rows:
        print(f"{name} = {value}")
        if endpoint:
            print(f"# {name} at {endpoint}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
