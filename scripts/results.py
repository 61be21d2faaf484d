#!/usr/bin/env python3
"""Print the README's results and bench-time tables from a finished signoff run.

usage: scripts/results.py [build/signoff/gyrail]
"""
import csv
import json
import os
import sys
from collections import defaultdict


def rows_from(folder):
    with open(os.path.join(folder, "report.json")) as handle:
        report = json.load(handle)
    items = report["checks"]["spec"]["items"]
    values = defaultdict(list)
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        for row in csv.DictReader(handle):
            values[row["row"]].append((row["where"], float(row["value"]), row["unit"], row["netlist"]))
    return items, values


def limits():
    """Limits and stretch flags, from the configuration's rows."""
    import tomllib
    found = {}
    for path in ("signoff/gyrail.limits.toml", "signoff/gyrail.toml"):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bound = []
                if "min" in spec:
                    bound.append(f">= {spec['min']:g}")
                if "max" in spec:
                    bound.append(f"<= {spec['max']:g}")
                found[spec["name"]] = (" and ".join(bound), spec.get("stretch", False),
                                       spec["figure"].split(".")[0])
    return found


def drawn_cells():
    """Cells that gyrail.toml simulates from their extracted layout."""
    import tomllib
    with open("signoff/gyrail.toml", "rb") as handle:
        return [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]


COMMAND_VIEWS = {
    "model": "model against the extracted core",
    "seq_bench": "RTL and routed netlist in Icarus, around the model",
    "flow": "routed layout, OpenROAD",
}


def view(netlist, drawn, bench=""):
    """signoff names a run 'schematic' while any cell in it is undrawn; say which part is extracted."""
    if bench in COMMAND_VIEWS:
        return COMMAND_VIEWS[bench]
    if netlist == "schematic" and drawn:
        return "extracted core, schematic pass, divider and level shifters"
    return netlist


def results_table(items, values):
    bounds = limits()
    drawn = drawn_cells()
    lines = ["| row | limit | typical | worst | where | view | status |", "|---|---|---|---|---|---|---|"]
    for item in items:
        name = item["name"]
        bound, stretch, bench = bounds.get(name, ("", False, ""))
        runs = values.get(name, [])
        if not runs:
            missing = "not built yet" if "there is no [[bench]]" in item["text"] else "no value"
            lines.append(f"| {name} | {bound} | | | | | {missing} |")
            continue
        unit = runs[0][2]
        status = "met" if item["status"] == "pass" else ("missed (stretch)" if stretch else "missed")
        head = item["text"].split(";")[0]
        worst = head.split(" (")[0]
        where = head.rsplit(") at ", 1)[1] if ") at " in head else ""
        typical = [value for place, value, _, _ in runs if place.split()[0] == "typical" and "sample" not in place]
        shown = ""
        if typical:
            low, high = min(typical), max(typical)
            shown = f"{low:.4g} {unit}" if low == high else f"{low:.4g} to {high:.4g} {unit}"
        lines.append(f"| {name} | {bound} {unit} | {shown} | {worst} | {where} | {view(runs[0][3], drawn, bench)} | {status} |")
    return "\n".join(lines)


def times_table(folder):
    lines = ["| bench | runs | longest run, s | all runs, s |", "|---|---|---|---|"]
    spec = os.path.join(folder, "spec")
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        spans = []
        for run in os.listdir(path):
            for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
                first, last = os.path.join(path, run, start), os.path.join(path, run, end)
                if os.path.isfile(first) and os.path.isfile(last):
                    spans.append(os.path.getmtime(last) - os.path.getmtime(first))
                    break
        if spans:
            lines.append(f"| {bench} | {len(spans)} | {max(spans):.0f} | {sum(spans):.0f} |")
    return "\n".join(lines)


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/gyrail"
    items, values = rows_from(folder)
    print(results_table(items, values))
    print()
    print(times_table(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
