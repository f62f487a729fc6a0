#!/usr/bin/env python3
"""Model against transistors: pulled frequency of the real crystal at all 64 codes, at the regulated point."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from amp_loop import LoopError, read_wrdata, run_ngspice, write_deck
from model_params import (add_deck_arguments, corner_esr, corner_params, decks_of, pulled_frequency, read_params,
                          signoff_paths, write_params)

# The macro's impedance is taken on this grid, which holds every pulled frequency of 4 to 16 pF
GRID_HZ = (23.9965e6, 24.0065e6, 11)
CODES = 64
MODEL_CYCLES = 2000
MODEL_TIMEOUT_S = 300


def worst_error(model_hz, transistor_hz):
    """Worst error in ppm over the codes, by magnitude, with its code."""
    if len(model_hz) != len(transistor_hz) or not model_hz:
        raise LoopError(f"{len(model_hz)} model and {len(transistor_hz)} transistor frequencies")
    errors = [(m - t) / t * 1e6 for m, t in zip(model_hz, transistor_hz)]
    code = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return errors[code], code, errors


def bit_lines(code_variable):
    lines = []
    for bit in range(6):
        lines.append(f"let v{bit} = $vsup*(floor(${code_variable}/{2 ** bit}) - 2*floor(${code_variable}/{2 ** (bit + 1)}))")
        lines.append(f"alter vb{bit} dc = $&v{bit}")
    return lines


def macro_impedances(workdir, header, netlist, template, top, vdet):
    """Frequency grid and the impedance between XI and XO at each code, C0 left out."""
    parameters = {"vdet_held": vdet}
    include = [f".include {top}"]

    start, stop, points = GRID_HZ
    for stale in workdir.glob("model_z_*"):
        stale.unlink()
    control = [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames", "op",
               "let vsup = v(vdd)", "set vsup = $&vsup",
               "set code = 0", f"while $code < {CODES}"]
    control += ["  " + line for line in bit_lines("code")]
    control += [f"  ac lin {points} {start!r} {stop!r}", "  let z = v(xi) - v(xo)", "  wrdata model_z_$code z",
                "  let next = $code + 1", "  set code = $&next", "end", ".endc"]
    deck = workdir / "model_codes.sp"
    write_deck(deck, template, header, netlist, parameters, extra=include + control)
    run_ngspice(deck, workdir)

    impedances = []
    grid = None
    for code in range(CODES):
        path = workdir / f"model_z_{code}"
        words, data = read_wrdata(path)
        if [word.lower() for word in words] != ["frequency", "z", "z"] or data.shape != (points, 3):
            raise LoopError(f"{path.name}: holds {' '.join(words)!r} and shape {data.shape}")
        if not np.all(np.isfinite(data)):
            raise LoopError(f"{path.name}: holds NaN or infinite values")
        if grid is None:
            grid = data[:, 0]
        impedances.append(data[:, 1] + 1j * data[:, 2])
    return grid, impedances


def transistor_frequencies(grid, impedances, params):
    """Pulled frequency at each code from the macro's impedance, interpolated on the grid."""
    frequencies = []
    for code, z in enumerate(impedances):
        y = 1 / z

        def admittance(frequency, y=y):
            return np.interp(frequency, grid, y.real) + 1j * np.interp(frequency, grid, y.imag)

        try:
            frequencies.append(pulled_frequency(admittance, params["fs_hz"], params["cm_f"], params["c0_f"],
                                                span=(grid[0], grid[-1])))
        except LoopError as error:
            raise LoopError(f"transistors at code {code}: {error}") from None
    return frequencies


def model_frequencies(workdir, params_path, model, testbench, offset_ppm=0.0):
    """freq_hz and the clock's own frequency at each code, from the model in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LoopError(f"{tool} is not installed")
    binary = workdir / "xo_model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model), str(testbench)],
                            capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
    if result.returncode != 0:
        raise LoopError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+offset_ppm={offset_ppm!r}",
                             f"+cycles={MODEL_CYCLES}"],
                            capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
    text = result.stdout + result.stderr
    (workdir / "xo_model_tb.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text or "fatal" in text.lower():
        raise LoopError(f"the model failed in Icarus: {text.strip().splitlines()[-1] if text.strip() else result.returncode}")
    return parse_model_log(text)


def parse_model_log(text):
    rows = {}
    for match in re.finditer(r"^code (\d+) freq_hz (\S+) clock_hz (\S+)$", text, re.MULTILINE):
        rows[int(match[1])] = (float(match[2]), float(match[3]))
    if sorted(rows) != list(range(CODES)):
        raise LoopError(f"the model printed {len(rows)} of {CODES} codes")
    return [rows[code][0] for code in range(CODES)], [rows[code][1] for code in range(CODES)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_deck_arguments(parser)
    parser.add_argument("--macro-deck", default="benches/model.sp")
    parser.add_argument("--top", default="cells/aarxo.spice")
    parser.add_argument("--model", default="model/xo_model.sv")
    parser.add_argument("--testbench", default="benches/model_tb.sv")
    args = parser.parse_args(argv)

    try:
        workdir, header, netlist = signoff_paths()
        esr = corner_esr(args.esr)
        for path in (args.macro_deck, args.top, args.model, args.testbench):
            if not Path(path).is_file():
                raise LoopError(f"{path} is missing")
        params, point = corner_params(workdir, header, netlist, decks_of(args), esr)
        params_path = workdir / "xo_model.params"
        write_params(params_path, params, ["Aarxo model parameters, written by benches/model.py"])
        params = read_params(params_path)

        grid, impedances = macro_impedances(workdir, header, netlist, args.macro_deck,
                                            Path(args.top).resolve(), point["vdet_v"])
        transistors = transistor_frequencies(grid, impedances, params)
        model, clock = model_frequencies(workdir, params_path.resolve(), Path(args.model).resolve(),
                                         Path(args.testbench).resolve())
        worst, code, errors = worst_error(model, transistors)
        clock_worst, clock_code, _ = worst_error(clock, model)
        if abs(clock_worst) > 0.01:
            raise LoopError(f"the model's clock runs {clock_worst:.4f} ppm off its own freq_hz at code {clock_code}")
    except (LoopError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("regulated point: " + ", ".join(f"{key} {value:.6g}" for key, value in point.items()))
    print("code  transistors_hz     model_hz           error_ppm")
    for index in range(CODES):
        print(f"{index:4d}  {transistors[index]:.3f}  {model[index]:.3f}  {errors[index]:+.4f}")
    print(f"worst code {code}")
    print(f"amplitude_vpp = {point['amplitude_vpp']:.4g}")
    print(f"icore_ua = {point['icore_ua']:.4g}")
    print(f"freq_error_ppm = {abs(worst):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
