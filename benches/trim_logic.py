#!/usr/bin/env python3
"""Self-checking bench of the trim logic around the model, every case in its own run."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rtl_sim import SimError, read_figures, run, verilate  # noqa: E402

RUN_TIMEOUT_S = 900

# Case and crystal offset in ppm. The offsets differ from case to case, so that
# the nearest-neighbour step meets a spread of positions between two codes.
CASES = [
    ("offset", -25.0),
    ("offset", -14.0),
    ("offset", -3.0),
    ("offset", 11.0),
    ("offset", 25.0),
    ("startup", 18.0),
    ("reset_mid", -20.0),
    ("start_busy", 4.0),
    ("no_clock", 0.0),
    ("lost_clock", 0.0),
    ("longest_window", 0.0),
]


def case_failures(text):
    """Failures that one case's run reports: a whole number, never negative."""
    value = read_figures(text, ["failures"])["failures"]
    if value < 0 or value != int(value):
        raise SimError(f"failures = {value} is not a count")
    return int(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="model/xo_model.sv")
    parser.add_argument("--params", default="tests/cases/xo_params_logic.txt")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/trim_logic"))
    args = parser.parse_args()

    params = Path(args.params).resolve()
    try:
        if not params.is_file():
            raise SimError(f"no {args.params}")
        binary = verilate("xo_trim_tb", ["benches/xo_trim_tb.sv", "rtl/xo_trim.sv", args.model],
                          Path(args.work) / "xo_trim_tb")
        total = 0
        for name, offset in CASES:
            text = run([binary.resolve(), f"+params={params}", f"+case={name}", f"+offset_ppm={offset:g}"],
                       RUN_TIMEOUT_S, cwd=args.work)
            for line in text.splitlines():
                if line.startswith("FAIL") or line.startswith(name):
                    print(line)
            failures = case_failures(text)
            print(f"case {name} at {offset:+g} ppm: {failures} failures")
            total += failures
    except SimError as error:
        print(f"trim_logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
