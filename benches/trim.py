#!/usr/bin/env python3
"""Frequency error after the trim search, on the model with this corner's block parameters."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rtl_sim import SimError, read_figures, run, verilate  # noqa: E402

NOMINAL_HZ = 24.0e6
OFFSETS_PPM = [-25.0, -20.0, -15.0, -10.0, -5.0, 0.0, 5.0, 10.0, 15.0, 20.0, 25.0]
PARAMS_TIMEOUT_S = 1800
RUN_TIMEOUT_S = 600
FIGURES = ["found_code", "found_hz", "best_code", "best_hz"]


def ppm(frequency_hz):
    return (frequency_hz / NOMINAL_HZ - 1.0) * 1e6


def read_search(text):
    """Found and best code of one search, with their frequencies."""
    figures = read_figures(text, FIGURES)
    for name in ("found_code", "best_code"):
        if figures[name] not in range(64):
            raise SimError(f"{name} = {figures[name]:g} is not a code")
    for name in ("found_hz", "best_hz"):
        if abs(ppm(figures[name])) > 1000.0:
            raise SimError(f"{name} = {figures[name]:g} is not near {NOMINAL_HZ:g} Hz")
    return figures


def worst(searches):
    """Largest frequency error after the search, and the best code's own, both in ppm."""
    if not searches:
        raise SimError("no searches")
    error = max(abs(ppm(search["found_hz"])) for search in searches)
    best = max(abs(ppm(search["best_hz"])) for search in searches)
    return error, best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="model/xo_model.sv")
    parser.add_argument("--params", help="parameter file to use instead of running benches/model_params.py")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    args = parser.parse_args()

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        # Block runs of this corner
        if args.params:
            params = Path(args.params).resolve()
        else:
            params = (work / "xo_model.params").resolve()
            log = run([sys.executable, "benches/model_params.py", "--out", params], PARAMS_TIMEOUT_S)
            (work / "model_params.log").write_text(log)
        if not params.is_file():
            raise SimError(f"no parameter file {params}")

        binary = verilate("trim_tb", ["benches/trim_tb.sv", "rtl/xo_trim.sv", args.model], work / "trim_tb")

        searches = []
        for offset in OFFSETS_PPM:
            text = run([binary.resolve(), f"+params={params}", f"+offset_ppm={offset:g}"], RUN_TIMEOUT_S, cwd=work)
            search = read_search(text)
            searches.append(search)
            print(f"offset {offset:+5.1f} ppm: code {search['found_code']:2.0f} at {ppm(search['found_hz']):+6.3f} ppm, "
                  f"best {search['best_code']:2.0f} at {ppm(search['best_hz']):+6.3f} ppm")
        error, best = worst(searches)
    except SimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"error_ppm = {error:.4f}")
    print(f"best_code_error_ppm = {best:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
