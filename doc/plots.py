#!/usr/bin/env python3
"""The datasheet's curves, drawn from named sign-off runs into small PNGs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = 64
NOMINAL_HZ = 24e6
SIZE_IN = (5.0, 3.2)
DPI = 100
MAX_BYTES = 100_000
SETTLED_WINDOWS = 10


class PlotError(Exception):
    pass


# Readers

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        if [word.lower() for word in header] != [name.lower() for name in names]:
            raise PlotError(f"{path.name}: header is {' '.join(header)!r}, expected {' '.join(names)!r}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path.name}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path.name}: expected {len(names)} columns of data, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path.name}: holds NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path.name}: the first column does not rise")
    return data.T


def read_figure(path, name):
    """The last value printed as 'NAME = number' in a run's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match[1] for match in map(pattern.match, path.read_text().splitlines()) if match]
    if not values:
        raise PlotError(f"{path.name} prints no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        raise PlotError(f"{path.name}: {name} is {values[-1]!r}, not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path.name}: {name} is {values[-1]}")
    return value


def parse_where(where):
    """Corner and conditions of a values.csv 'where' field, e.g. 'ss_cold esr=80.0 vdd=1.62'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise PlotError(f"can't read the condition {where!r}")
    conditions = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise PlotError(f"can't read the condition {where!r}") from None
    return words[0], conditions


def amplitude_points(path, row="amplitude"):
    """{(corner, vdd or None): [(esr, Vpp), ...]} of a row of values.csv, sorted by ESR."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    points = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path.name}: no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            corner, conditions = parse_where(line["where"])
            if "esr" not in conditions or "sample" in line["where"]:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path.name}: {row} at {line['where']} is {line['value']!r}") from None
            points.setdefault((corner, conditions.get("vdd")), []).append((conditions["esr"], value))
    if not points:
        raise PlotError(f"{path.name} holds no {row} row with an ESR")
    for key, series in points.items():
        series.sort()
        esrs = [esr for esr, _ in series]
        if len(set(esrs)) != len(esrs):
            raise PlotError(f"{path.name}: {row} at {key[0]} has two values at one ESR")
    return points


RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+_?[a-z]*?)_esr_(?P<esr>[0-9.]+)(?:_vdd_(?P<vdd>[0-9.]+))?$")


def osc_amplitudes(spec):
    """The same as amplitude_points, from the osc runs' post.log files under a run's spec folder.

    Run folders are named CORNER_esr_ESR, or CORNER_esr_ESR_vdd_VDD; mismatch samples are left out.
    """
    folder = Path(spec) / "osc"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    points = {}
    for run in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not run.is_dir() or not match or match["corner"] not in CORNERS:
            continue
        value = read_figure(run / "post.log", "xi_vpp")
        vdd = float(match["vdd"]) if match["vdd"] else None
        points.setdefault((match["corner"], vdd), []).append((float(match["esr"]), value))
    if not points:
        raise PlotError(f"{folder} holds no run with an ESR in its name")
    for series in points.values():
        series.sort()
    return points


def model_table(path):
    """Codes, model and transistor frequencies in Hz from the model bench's log.

    The table has a header line naming the columns code, model and transistor (a column whose name holds
    those words), then one line per code. Frequencies may be printed in Hz or MHz.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    for start, line in enumerate(lines):
        words = line.lower().replace(",", " ").split()
        columns = {}
        for index, word in enumerate(words):
            for key in ("code", "model", "transistor"):
                if key in word and key not in columns:
                    columns[key] = index
        if len(columns) == 3:
            break
    else:
        raise PlotError(f"{path.name} has no table with code, model and transistor columns")
    width = len(lines[start].replace(",", " ").split())
    rows = []
    for line in lines[start + 1:]:
        words = line.replace(",", " ").split()
        if len(words) != width or not re.fullmatch(r"\d+", words[columns["code"]]):
            if rows:
                break
            continue
        try:
            rows.append((int(words[columns["code"]]), float(words[columns["model"]]),
                         float(words[columns["transistor"]])))
        except ValueError:
            raise PlotError(f"{path.name}: can't read the table line {line.strip()!r}") from None
    codes = [row[0] for row in rows]
    if codes != list(range(CODES)):
        raise PlotError(f"{path.name}: the table lists {len(codes)} codes, not 0 to {CODES - 1} in order")
    model = np.array([row[1] for row in rows])
    transistor = np.array([row[2] for row in rows])
    for values in (model, transistor):
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path.name}: the table holds a value that is not a number")
    scale = 1e6 if np.all(np.abs(model - 24) < 1) and np.all(np.abs(transistor - 24) < 1) else 1.0
    model = model * scale
    transistor = transistor * scale
    if np.any(np.abs(model / NOMINAL_HZ - 1) > 0.01) or np.any(np.abs(transistor / NOMINAL_HZ - 1) > 0.01):
        raise PlotError(f"{path.name}: the frequencies are not within 1% of 24 MHz")
    return np.array(codes), model, transistor


# Figures

def log_interpolate(frequency, value, at):
    """VALUE at the frequency AT, linear in log-log between the two nearest points."""
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=float)
    if at < frequency[0] or at > frequency[-1]:
        raise PlotError(f"{at:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(value <= 0):
        raise PlotError("a value of the sweep is not positive")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(value))))


def settle_time(time, value, band=0.05, points=200):
    """Time when the peak-to-peak envelope of VALUE last leaves a band around its final value.

    The envelope is the peak to peak over consecutive windows of POINTS samples, and its final value the
    mean of the last three windows. The band must hold over at least SETTLED_WINDOWS windows at the end.
    """
    count = len(value) // points
    if count < 6:
        raise PlotError("too short a record for an envelope")
    windows = np.asarray(value[: count * points]).reshape(count, points)
    swing = windows.max(axis=1) - windows.min(axis=1)
    final = swing[-3:].mean()
    if final <= 0:
        raise PlotError("the record has no swing at its end")
    outside = np.nonzero(np.abs(swing / final - 1) > band)[0]
    if outside.size == 0:
        return float(time[0]), final
    last = outside[-1] + 1
    if last > count - SETTLED_WINDOWS:
        raise PlotError("the swing has not settled by the end of the record")
    return float(time[last * points]), final


def amplitude_range(points):
    """Lowest and highest amplitude over every corner, supply and ESR."""
    values = [value for series in points.values() for _, value in series]
    return min(values), max(values)


def worst_error_ppm(model, transistor):
    """Largest model error against the transistors over the codes, in ppm, either sign."""
    return float(np.max(np.abs(np.asarray(model) / np.asarray(transistor) - 1))) * 1e6


# Drawing

def figure(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    return fig, axes


def save(fig, path):
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Description": "generated by doc/plots.py; the datasheet names its run"})
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)")


def plot_supply(run, out):
    frequency, loop = read_columns(run / "plot_supply_loop.txt", ["frequency", "ripple_ua_per_v"])
    held_frequency, held = read_columns(run / "plot_supply_held.txt", ["frequency", "ripple_ua_per_v"])
    if not np.array_equal(frequency, held_frequency):
        raise PlotError("the two supply sweeps have different frequencies")
    core = read_figure(run / "run.log", "core_ua")
    fig, axes = figure(f"Core current per volt of VDD ripple, {core:.0f} uA", "frequency (Hz)", "uA/V")
    axes.loglog(frequency, loop, linewidth=1, label="amplitude loop opened at VDET")
    axes.loglog(frequency, held, linewidth=1, label="regulator control held")
    axes.legend(fontsize=7)
    save(fig, out / "supply_rejection.png")
    return [("ripple_loop_1k_ua_per_v", log_interpolate(frequency, loop, 1e3)),
            ("ripple_held_1k_ua_per_v", log_interpolate(frequency, held, 1e3)),
            ("ripple_held_1m_ua_per_v", log_interpolate(frequency, held, 1e6))]


def plot_noise(run, out):
    frequency, noise = read_columns(run / "plot_noise.txt", ["frequency", "noise_pa"])
    core = read_figure(run / "run.log", "core_ua")
    fig, axes = figure(f"Core current noise, {core:.0f} uA", "frequency (Hz)", "pA/rtHz")
    axes.loglog(frequency, noise, linewidth=1)
    save(fig, out / "mirror_noise.png")
    return [("noise_10k_pa", log_interpolate(frequency, noise, 1e4)),
            ("noise_100k_pa", log_interpolate(frequency, noise, 1e5))]


def plot_startup(run, out):
    time, xi = read_columns(run / "plot_startup.txt", ["time", "v(xi)"])
    settled, swing = settle_time(time, xi)
    fig, axes = figure("XI at start-up, scaled crystal, ESR 80 Ohm", "time (us)", "V")
    # one point in four keeps the file small and still draws every cycle
    axes.plot(time[::4] * 1e6, xi[::4], linewidth=0.4)
    axes.axvline(settled * 1e6, color="gray", linewidth=0.6, linestyle="--")
    save(fig, out / "startup.png")
    return [("settled_us", settled * 1e6), ("final_vpp", swing)]


def plot_amplitude(points, out):
    fig, axes = figure("Regulated XI amplitude against ESR, scaled crystal", "ESR (Ohm)", "Vpp")
    for (corner, vdd), series in sorted(points.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1] or 0)):
        # the slow corners' own supply is 1.62 V, so their 1.62 V runs repeat them
        if vdd is not None and points.get((corner, None)) == series:
            continue
        esr = [point[0] for point in series]
        vpp = [point[1] for point in series]
        label = corner if vdd is None else f"{corner}, {vdd:g} V"
        axes.plot(esr, vpp, marker="o", markersize=3, linewidth=1, linestyle="-" if vdd is None else ":",
                  label=label)
    axes.axhspan(0.5, 0.9, color="green", alpha=0.06)
    axes.set_ylim(0.45, 0.95)
    axes.legend(fontsize=6, ncol=4, loc="lower left")
    save(fig, out / "amplitude_esr.png")
    low, high = amplitude_range(points)
    return [("amplitude_min_vpp", low), ("amplitude_max_vpp", high)]


def plot_model(log, out):
    codes, model, transistor = model_table(log)
    fig, axes = figure("Frequency against load code, real crystal", "code", "ppm from 24 MHz")
    axes.plot(codes, (transistor / NOMINAL_HZ - 1) * 1e6, marker=".", markersize=3, linewidth=0.8,
              label="transistors (.ac)")
    axes.plot(codes, (model / NOMINAL_HZ - 1) * 1e6, linewidth=0.8, label="model")
    axes.legend(fontsize=7)
    save(fig, out / "frequency_code.png")
    return [("model_error_max_ppm", worst_error_ppm(model, transistor))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mirror-run", type=Path, help="run folder of the plot_mirror deck")
    parser.add_argument("--startup-run", type=Path, help="run folder of the plot_startup deck")
    parser.add_argument("--values", type=Path, help="values.csv of a run that holds the amplitude row")
    parser.add_argument("--osc-runs", type=Path, help="spec folder of a run, whose osc runs give the amplitudes")
    parser.add_argument("--model-log", type=Path, help="log of the model bench at one corner")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    figures = []
    try:
        if args.mirror_run:
            figures += plot_supply(args.mirror_run, args.out)
            figures += plot_noise(args.mirror_run, args.out)
        if args.startup_run:
            figures += plot_startup(args.startup_run, args.out)
        if args.values:
            figures += plot_amplitude(amplitude_points(args.values), args.out)
        elif args.osc_runs:
            figures += plot_amplitude(osc_amplitudes(args.osc_runs), args.out)
        if args.model_log and args.model_log.is_file():
            figures += plot_model(args.model_log, args.out)
        elif args.model_log:
            print(f"note: {args.model_log} is missing, so the frequency-against-code plot is left out")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
