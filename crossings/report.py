#!/usr/bin/env python3
"""Write doc/crossings.md from a `signoff sim` run of crossings/crossings.toml."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

NOISE_LIMIT_PA = 50
POINT = re.compile(r"^point: shift \S+ V, iout (\S+) uA, (\S+) pA/rtHz, pair (\S+) mV\s*$")
PAIR = re.compile(r"^pair_mv = (\S+)\s*$")


def read_values(path):
    values = {}
    corners = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            row, corner = record["row"], record["where"]
            values.setdefault(row, {})[corner] = f'{float(record["value"]):.4g} {record["unit"]}'
            if corner not in corners:
                corners.append(corner)
    if not values:
        raise ValueError(f"{path} holds no figures")
    return values, corners


def noise_points(text):
    """(pair mV, core current uA, noise pA/rtHz) of each point that mirror_noise printed, by pair."""
    points = []
    for line in text.splitlines():
        if line.startswith("point:"):
            match = POINT.match(line.strip())
            if not match:
                raise ValueError(f"can't read the noise point {line.strip()!r}")
            current, noise, pair = (float(value) for value in match.groups())
            points.append((pair, current, noise))
    if len(points) < 2:
        raise ValueError("the mirror_noise log holds fewer than two points")
    points.sort()
    if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise ValueError("the core current does not rise with the pair input over the noise points")
    return points


def regulated_pair(text):
    """The pair input in mV that an osc run printed for its regulated point."""
    values = [float(match[1]) for match in map(PAIR.match, text.splitlines()) if match]
    if len(values) != 1:
        raise ValueError(f"the osc log prints pair_mv {len(values)} times, not once")
    return values[0]


def at_pair(points, pair):
    """Core current and noise at a pair input, linear between the two points around it."""
    for (p1, i1, n1), (p2, i2, n2) in zip(points, points[1:]):
        if p1 <= pair <= p2:
            share = (pair - p1) / (p2 - p1)
            return i1 + share * (i2 - i1), n1 + share * (n2 - n1)
    raise ValueError(f"the pair input {pair:.2f} mV lies outside the noise points "
                     f"({points[0][0]:.2f} to {points[-1][0]:.2f} mV)")


def regulated_noise(run, corners):
    """Rows of the mirror noise at each crossing's regulated point, one per osc run at the crossing."""
    rows = []
    for corner in corners:
        noise_log = run / "spec" / "mirror_noise" / corner / "run.log"
        osc_runs = sorted(path for path in (run / "spec" / "osc").glob(f"{corner}_esr_*")
                          if re.fullmatch(re.escape(corner) + r"_esr_[0-9.]+", path.name))
        if not noise_log.exists() or not osc_runs:
            rows.append(f"| {corner} | | | | | no run |")
            continue
        try:
            points = noise_points(noise_log.read_text())
        except ValueError as error:
            rows.append(f"| {corner} | | | | | no value: {error} |")
            continue
        for osc_run in osc_runs:
            esr = osc_run.name[len(corner) + len("_esr_"):]
            try:
                pair = regulated_pair((osc_run / "run.log").read_text())
                current, noise = at_pair(points, pair)
            except (OSError, ValueError) as error:
                rows.append(f"| {corner} | {esr} | | | | no value: {error} |")
                continue
            status = "met" if noise <= NOISE_LIMIT_PA else "missed"
            rows.append(f"| {corner} | {esr} | {pair:.2f} | {current:.1f} | {noise:.2f} | {status} |")
    return rows


def commit():
    """The checkout's commit, marked when the files that the run reads differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "layout",
                                  "signoff", "crossings/crossings.toml"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ValueError(f"can't read the checkout's commit: {error}") from None
    return head + (" with uncommitted changes to the files the run reads" if changed else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("log", type=Path, help="what the signoff sim run printed")
    args = parser.parse_args()

    table = (args.run / "spec" / "table.md").read_text()
    values, corners = read_values(args.run / "spec" / "values.csv")
    unmeasured = [line.strip() for line in args.log.read_text().splitlines()
                  if "not measured" in line or "missed" in line]

    out = ["# Crossings", "",
           "Generated by `crossings/report.py` from `make crossings`, which runs the benches of",
           "`signoff/aarxo.toml` and the squarer's own bench at the corners of",
           "`crossings/crossings.toml` on the schematic, with no mismatch samples.",
           "The sign-off's own verdict on each row comes first, then every figure at every corner.",
           f"The run was made on commit {commit()}.", "",
           "## Verdict", "", table.strip(), "",
           "## Misses and runs without a value", ""]
    crossings = list(dict.fromkeys(where.split()[0] for where in corners))
    noise_rows = regulated_noise(args.run, crossings)
    unmeasured += [f"mirror noise at the regulated point {row.strip('| ')}" for row in noise_rows
                   if "missed" in row or "no value" in row or "no run" in row]
    out += [f"- {line}" for line in unmeasured] or ["None."]
    out += ["", "## Mirror noise at each crossing's regulated point", "",
            "`mirror_noise` prints its noise at seven core currents from 40 to 340 uA, and its row takes",
            "the worst. Here each osc run's regulated pair input (VDET less VSET) is found among those",
            "points at the same crossing, and the core current and noise are read there, linear between",
            f"the two points around it. The limit is {NOISE_LIMIT_PA} pA/rtHz.", "",
            "| Crossing | ESR (Ohm) | Pair input (mV) | Core current (uA) | Noise (pA/rtHz) | Status |",
            "|---|---|---|---|---|---|"]
    out += noise_rows
    # one column a crossing; a row's other conditions (ESR, supply, code) go in the cell
    out += ["", "## Figures", "",
            "| Row | " + " | ".join(crossings) + " |",
            "|---|" + "---|" * len(crossings)]
    for row in sorted(values):
        cells = []
        for crossing in crossings:
            found = [(where[len(crossing):].strip(), value) for where, value in values[row].items()
                     if where.split()[0] == crossing]
            cells.append("<br>".join(f"{value} ({where})" if where else value for where, value in found)
                         or "no value")
        out.append(f"| {row} | " + " | ".join(cells) + " |")
    print("\n".join(out))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"crossings report: {error}")
