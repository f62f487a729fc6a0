#!/usr/bin/env python3
"""Trim logic through the stock OpenROAD flow on sky130hd: worst slacks and routing violations."""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rtl_sim import SimError, require, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600
FLOW_JOBS = 2
CORNERS = ("slow", "fast")
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
SLACK_LINE = re.compile(r"^slack (setup|hold) (\w+) (\S+)$")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def read_slacks(text):
    """Worst setup and hold slack over both corners, in ns, from the timing script's lines."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        check, corner, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SimError(f"slack {check} {corner} = {word} is not a number") from None
        if (check, corner) in slacks:
            raise SimError(f"slack {check} {corner} printed twice")
        # OpenSTA gives an unconstrained check an infinite slack
        if abs(value) > 1e6:
            raise SimError(f"slack {check} {corner} = {word}: nothing is timed")
        slacks[(check, corner)] = value
    missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise SimError("no slack for " + ", ".join(missing))
    return (min(slacks[("setup", corner)] for corner in CORNERS),
            min(slacks[("hold", corner)] for corner in CORNERS))


def read_route_violations(path):
    """Routing and antenna violations left after detailed routing."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SimError(f"no {path}") from None
    except json.JSONDecodeError as error:
        raise SimError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise SimError(f"{path} holds no metrics")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise SimError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/trim_flow"))
    args = parser.parse_args()

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("make", "yosys", "openroad"):
            require(tool)
        flow_home = os.environ.get("FLOW_HOME")
        pdk_root = os.environ.get("PDK_ROOT")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise SimError("FLOW_HOME does not hold the flow's Makefile")
        if not pdk_root:
            raise SimError("PDK_ROOT is not set")

        began = time.monotonic()
        log = run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"TRIM_ROOT={ROOT}",
                   f"WORK_HOME={work}", f"NUM_CORES={FLOW_JOBS}"], FLOW_TIMEOUT_S)
        (work / "flow.log").write_text(log)
        flow_minutes = (time.monotonic() - began) / 60.0

        results = work / "results" / "sky130hd" / "xo_trim" / "base"
        liberty = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
        environment = dict(os.environ, SLOW_LIB=str(liberty / LIBERTY["slow"]), FAST_LIB=str(liberty / LIBERTY["fast"]),
                           FINAL_ODB=str(results / "6_final.odb"), FINAL_SDC=str(results / "6_final.sdc"),
                           FINAL_SPEF=str(results / "6_final.spef"))
        for name in ("FINAL_ODB", "FINAL_SDC", "FINAL_SPEF"):
            if not Path(environment[name]).is_file():
                raise SimError(f"the flow wrote no {environment[name]}")
        text = run(["openroad", "-exit", "-no_init", ROOT / "flow" / "timing.tcl"], STA_TIMEOUT_S, env=environment)
        setup, hold = read_slacks(text)
        violations = read_route_violations(work / "logs" / "sky130hd" / "xo_trim" / "base" / "5_2_route.json")
    except SimError as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if SLACK_LINE.match(line.strip()):
            print(line.strip())
    print(f"flow run of {flow_minutes:.1f} minutes")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
