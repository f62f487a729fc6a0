#!/usr/bin/env python3
"""Reset test of the trim logic in Icarus."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rtl_sim import SimError, read_figures, require, run  # noqa: E402

TIMEOUT_S = 300

# Moments that the bench checks; fewer means it stopped early
CHECKS = 7


def unknown_outputs(text):
    figures = read_figures(text, ["checks", "unknown_outputs"])
    if figures["checks"] != CHECKS:
        raise SimError(f"the bench made {figures['checks']:g} checks, expected {CHECKS}")
    value = figures["unknown_outputs"]
    if value < 0 or value != int(value):
        raise SimError(f"unknown_outputs = {value} is not a count")
    return int(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/trim_reset"))
    args = parser.parse_args()

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        require("iverilog")
        require("vvp")
        image = work / "xo_trim_reset_tb.vvp"
        run(["iverilog", "-g2012", "-o", image, "benches/xo_trim_reset_tb.sv", "rtl/xo_trim.sv"], TIMEOUT_S)
        text = run(["vvp", "-n", image], TIMEOUT_S)
        count = unknown_outputs(text)
    except SimError as error:
        print(f"trim_reset: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith("unknown after"):
            print(line)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
