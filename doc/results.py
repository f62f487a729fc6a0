#!/usr/bin/env python3
"""Write the README's results table from the reports of a whole sign-off run.

Reads build/signoff/NAME/report.json and spec/values.csv of each configuration
given, and replaces the lines between the two results markers of README.md.
"""

import argparse
import csv
import json
import sys
from pathlib import Path

BEGIN = "<!-- results: written by doc/results.py from build/signoff -->"
END = "<!-- end of results -->"


def views(values_path):
    found = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            view = "extracted" if record["netlist"] == "layout" else record["netlist"]
            found.setdefault(record["row"], set()).add(view)
    return found


def rows(run, name):
    report = json.loads((run / "report.json").read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        raise ValueError(f"{run / 'report.json'} has no spec check")
    row_views = views(run / "spec" / "values.csv")
    table = []
    for item in spec["items"]:
        if item["name"] == "corners":
            continue
        view = ", ".join(sorted(row_views.get(item["name"], {"none"})))
        text = item["text"].replace("|", "/")
        table.append(f'| {name} | {item["name"]} | {text} | {view} | {item["status"]} |')
    if not table:
        raise ValueError(f"{run / 'report.json'} lists no rows")
    return table, report["verdict"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("readme", type=Path)
    parser.add_argument("runs", type=Path, nargs="+", help="build/signoff/NAME folders")
    args = parser.parse_args()

    lines = ["| Configuration | Row | Figure (signoff's own words) | View | Status |", "|---|---|---|---|---|"]
    verdicts = []
    for run in args.runs:
        table, verdict = rows(run, run.name)
        lines += table
        verdicts.append(f"`{run.name}`: {verdict}")
    lines += ["", "Verdicts of that run: " + ", ".join(verdicts) + "."]

    text = args.readme.read_text()
    if BEGIN not in text or END not in text:
        raise ValueError(f"{args.readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    args.readme.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"results: {error}")
