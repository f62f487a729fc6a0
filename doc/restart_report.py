#!/usr/bin/env python3
"""Write doc/restart.md from the restart bench's runs of `make restart`."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FIGURES = [
    ("before_vpp", "V", "XI before the stop, mean cycle swing over its last 10 us"),
    ("stop_vpp", "V", "XI at the end of the stop, peak to peak over its last 2 us"),
    ("back_us", "us", "release to the first cycle within 10% of the swing before"),
    ("low_vpp", "V", "lowest cycle swing from there to 1 ms after the release"),
    ("low_pct", "%", "the same against the swing before"),
    ("dip_vpp", "V", "lowest cycle swing from the first cycle within 2% to 1 ms after the release"),
    ("dip_pct", "%", "the same against the swing before"),
    ("high_vpp", "V", "highest cycle swing from the 10% return to 1 ms after the release"),
    ("high_pct", "%", "the same against the swing before"),
    ("end_vpp", "V", "XI at the end, mean cycle swing over the last 10 us"),
    ("end_pct", "%", "the same against the swing before"),
    ("settle_us", "us", "release until every cycle stays within 2% of the swing before"),
    ("reg_stop_min_v", "V", "REG, lowest during the stop"),
    ("reg_stop_max_v", "V", "REG, highest during the stop"),
    ("reg_after_min_v", "V", "REG, lowest after the release"),
    ("reg_after_max_v", "V", "REG, highest after the release"),
    ("track_stop_min_v", "V", "detector release node, lowest during the stop"),
    ("track_stop_max_v", "V", "detector release node, highest during the stop"),
    ("track_after_min_v", "V", "detector release node, lowest after the release"),
    ("track_after_max_v", "V", "detector release node, highest after the release"),
]
TABLE_COLUMNS = [("xi_vpp", "XI Vpp"), ("xi_mean_v", "XI mean V"),
                 ("vdet_vset_mv", "VDET-VSET mV"), ("vset_vsr_mv", "VSET-replica mV"),
                 ("reg_v", "REG V")]
OTHER_CORNERS = "ss_hot, ff_cold and ff_hot"


class ReportError(Exception):
    pass


def read_pairs(path):
    """Lines of 'name = number' as a dict, and the other lines apart."""
    pairs = {}
    other = []
    for line in path.read_text().splitlines():
        name, equals, value = (part.strip() for part in line.partition("="))
        if equals and re.fullmatch(r"\w+", name):
            try:
                pairs[name] = float(value)
                continue
            except ValueError:
                pass
        if line.strip():
            other.append(line.strip())
    return pairs, other


def read_run(folder, corner):
    """Everything the report needs from one run folder; failures go in 'failure'."""
    run = {"name": corner, "figures": {}, "notes": [], "rows": [], "failure": None}

    deck = folder / "run.sp"
    if deck.is_file():
        lines = deck.read_text().splitlines()
        if lines and lines[0].startswith("* run at "):
            run["where"] = lines[0][len("* run at "):]
        esr = [line.split("=", 1)[1] for line in lines if line.startswith(".param esr=")]
        if esr:
            run["esr"] = esr[0].strip()

    times = folder / "restart_times.txt"
    if times.is_file():
        run["times"], _ = read_pairs(times)

    table = folder / "restart_table.csv"
    if table.is_file():
        with table.open(newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    run["rows"].append({key: float(value) for key, value in record.items()})
                except (TypeError, ValueError):
                    raise ReportError(f"{table}: unreadable row {record}") from None

    post = folder / "post.log"
    if not post.is_file():
        run["failure"] = ("no post.log, so the simulation failed or was stopped before the post "
                          "script ran; see run.log in the run folder")
        return run
    figures, other = read_pairs(post)
    run["notes"] = [line[len("note: "):] for line in other if line.startswith("note: ")]
    errors = [line for line in other if not line.startswith("note: ")]
    known = [name for name, _, _ in FIGURES]
    unknown = sorted(set(figures) - set(known))
    if errors or not figures:
        run["failure"] = " ".join(errors) or "the post script printed no figures"
        return run
    if unknown:
        raise ReportError(f"{post}: figures this report does not know: {', '.join(unknown)}")
    absent = [name for name in known if name not in figures]
    if absent and not run["notes"]:
        run["failure"] = f"post.log lacks {', '.join(absent)} and says nothing of why"
        return run
    if not run["rows"]:
        raise ReportError(f"{table} is missing or empty although the post script printed figures")
    run["figures"] = figures
    return run


def find_runs(out, corners):
    base = out / "spec" / "restart"
    runs = []
    missing = []
    for corner in corners:
        folders = sorted(path for path in base.glob(f"{corner}*")
                         if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))
        if not folders:
            missing.append(corner)
        runs += [read_run(folder, corner) for folder in folders]
    return runs, missing


def circuit_state():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ReportError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "cells", "benches", "layout", "signoff")
    if changed:
        files = ", ".join(sorted(line[3:] for line in changed.splitlines()))
        return f"commit {commit} with uncommitted changes in {files}"
    return f"commit {commit}, with no uncommitted changes in the cells, benches, layout or sign-off files"


def stop_words(times):
    try:
        start = times["stop_at"] * 1e6
        length = (times["stop_end"] - times["stop_at"]) * 1e6
        after = (times["run_end"] - times["stop_end"]) * 1e6
    except (KeyError, TypeError):
        return "no stop times"
    return f"stop at {start:g} us for {length:g} us, {after:g} us after"


def number(value):
    return f"{value:.4g}"


def report(runs, missing, log_text, state):
    out = ["# Crystal restart", "",
           "The amplitude loop must come back from a crystal stop without a dip in the swing.",
           "The restart bench (`benches/restart.sp`) runs the whole macro as the osc bench does,",
           "with the scaled crystal at code 32. Once the loop has regulated, a bench resistance of",
           "5 kOhm in the crystal's motional arm stops it, and the run goes on after the",
           "resistance is taken out again. `benches/restart_post.py` compares XI's cycle-by-cycle",
           "swing after the release with the swing before the stop. The lowest swings after the",
           "10% and the 2% return start on the regrowth's last cycles, so they read near -10% and",
           "-2% when there is no deeper dip.", "",
           f"This page was written by `doc/restart_report.py` from `make restart` on {state}.",
           "The runs are on the schematic of every block but the core and the mirror, which are",
           "extracted (capacitance only), with no mismatch.", ""]

    measured = [run for run in runs if run["figures"]]
    out += ["## Figures", ""]
    if measured:
        out += ["| Figure | Unit | " + " | ".join(run["name"] for run in measured) + " |",
                "|---|---|" + "---|" * len(measured)]
        out.append("| Conditions | | " + " | ".join(
            f'{run.get("where", "unknown")}, ESR {run.get("esr", "unknown")} Ohm' for run in measured) + " |")
        out.append("| Stop | | " + " | ".join(stop_words(run.get("times")) for run in measured) + " |")
        for name, unit, about in FIGURES:
            cells = [number(run["figures"][name]) if name in run["figures"] else "none"
                     for run in measured]
            out.append(f"| {about} | {unit} | " + " | ".join(cells) + " |")
        out.append("")
        notes = [f"- {run['name']}: {note}" for run in measured for note in run["notes"]]
        if notes:
            out += ["A figure given as none was not measured:", ""] + notes + [""]
    else:
        out += ["No run gave figures.", ""]

    out += ["## Failures", ""]
    failures = [f"- {run['name']}: {run['failure']}" for run in runs if run["failure"]]
    failures += [f"- {corner}: no run folder, so the bench never ran there" for corner in missing]
    out += failures or ["None."]
    out += ["", "What `signoff sim` printed:", "", "```", log_text.strip() or "(nothing)", "```", ""]

    out += ["## Not run", "",
            f"The corners {OTHER_CORNERS}, the crystal at ESR 20 Ohm, other load codes, the supply",
            "extremes apart from each corner's own, and mismatch samples were not run. Only one",
            "stop length was run, and no second stop.", ""]

    traced = [run for run in runs if run["rows"]]
    if traced:
        out += ["## Runs every 10 us", "",
                "XI's swing is the mean of its cycles over the 24 periods before each time (peak",
                "to peak where no cycle is found, as during the stop). XI's mean, VDET less VSET",
                "and VSET less the set-point replica's output (the `settled_vset` figure) are",
                "averaged over the same whole periods, and REG is read at the time.", ""]
        header = ["Time us"] + [f"{run['name']} {title}" for run in traced for _, title in TABLE_COLUMNS]
        out += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        rows = {}
        for index, run in enumerate(traced):
            for row in run["rows"]:
                rows.setdefault(round(row["time_us"]), {})[index] = row
        for time in sorted(rows):
            cells = [str(time)]
            for index in range(len(traced)):
                row = rows[time].get(index)
                cells += [number(row[key]) if row else "" for key, _ in TABLE_COLUMNS]
            out.append("| " + " | ".join(cells) + " |")
        out.append("")
    return "\n".join(out), bool(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("log", type=Path, help="what the signoff sim run printed")
    parser.add_argument("--corners", default="tt,ss_cold", help="corners the run was asked for")
    parser.add_argument("--out", type=Path, required=True, help="the page to write")
    args = parser.parse_args(argv)

    try:
        if not args.log.is_file():
            raise ReportError(f"{args.log} is missing")
        if not (args.run / "spec").is_dir():
            raise ReportError(f"{args.run} holds no signoff sim run")
        corners = [corner for corner in args.corners.split(",") if corner]
        runs, missing = find_runs(args.run, corners)
        log_text = args.log.read_text().replace(str(ROOT) + "/", "")
        text, failed = report(runs, missing, log_text, circuit_state())
    except (OSError, ReportError) as error:
        print(f"restart report: {error}", file=sys.stderr)
        return 1

    args.out.write_text(text)
    if failed:
        print(f"restart report: some runs failed, see {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
