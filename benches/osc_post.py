#!/usr/bin/env python3
"""Clock frequency, duty, XI amplitude and settling from the osc bench's waveform."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

WAVE_FILE = "osc_wave.txt"
HEADER = ["time", "v(xi)", "v(clk)"]
CLOCK_WINDOW_S = 4e-6
AMPLITUDE_WINDOW_S = 2e-6
SETTLE_BAND = 0.05
MIN_PERIODS = 20


class WaveError(Exception):
    pass


def read_columns(path, header):
    """Columns of a wrdata file whose header is HEADER, time first and rising."""
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    with path.open() as handle:
        found = handle.readline().split()
        if [word.lower() for word in found] != header:
            raise WaveError(f"{path.name}: header is {' '.join(found)!r}, "
                            f"expected {' '.join(header)!r}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path.name}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path.name}: expected {len(header)} columns of data, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path.name}: holds NaN or infinite values")

    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise WaveError(f"{path.name}: time runs backwards")

    # a repeated time point would stall the interpolation, so we keep the later sample
    keep = np.append(step > 0, True)
    return data[keep].T


def read_wave(path):
    time, xi, clk = read_columns(path, HEADER)
    return time, xi, clk


def crossings(time, value, level, rising):
    """Interpolated times where VALUE crosses LEVEL upward (or downward)."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_figures(time, clk, vdd):
    start = time[-1] - CLOCK_WINDOW_S
    if start < time[0]:
        raise WaveError("the run is shorter than the clock window")
    level = vdd / 2
    rises = crossings(time, clk, level, True)
    falls = crossings(time, clk, level, False)
    rises = rises[rises >= start]
    falls = falls[falls >= start]
    if rises.size < MIN_PERIODS + 1:
        raise WaveError(f"CLK has {max(rises.size - 1, 0)} periods in the last "
                        f"{CLOCK_WINDOW_S * 1e6:g} us, fewer than {MIN_PERIODS}")

    period = (rises[-1] - rises[0]) / (rises.size - 1)
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise WaveError(f"CLK crosses VDD/2 {inside.size} times falling in the period "
                            f"at {first * 1e6:.4f} us")
        high.append(inside[0] - first)
    duty = sum(high) / (rises[-1] - rises[0])
    return period, duty


def running_mean(time, value, period):
    """Mean over one period around each point, on a uniform grid of 64 points a period."""
    step = period / 64
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, value)
    kernel = np.ones(64) / 64
    mean = np.convolve(uniform, kernel, mode="same")

    # the box is cut short at both ends; hold the first and last full values
    mean[:32] = mean[32]
    mean[-32:] = mean[-33]
    return grid, uniform, mean


def xi_cycles(time, xi, period):
    """Midpoint time and peak-to-peak of every XI cycle between rising mean crossings."""
    grid, uniform, mean = running_mean(time, xi, period)
    ac = uniform - mean
    edges = crossings(grid, ac, 0.0, True)
    middle = []
    swing = []
    at_edges = np.interp(edges, time, xi)
    first_inside = np.searchsorted(time, edges, side="right")
    past_inside = np.searchsorted(time, edges, side="left")
    for n in range(edges.size - 1):
        values = np.concatenate((at_edges[n:n + 2], xi[first_inside[n]:past_inside[n + 1]]))
        middle.append((edges[n] + edges[n + 1]) / 2)
        swing.append(values.max() - values.min())
    return edges, np.array(middle), np.array(swing)


def amplitude_figures(time, xi, period, ramp_end):
    edges, middle, swing = xi_cycles(time, xi, period)
    start = time[-1] - AMPLITUDE_WINDOW_S
    last = np.nonzero(edges[:-1] >= start)[0]
    if last.size < MIN_PERIODS:
        raise WaveError(f"XI has {last.size} cycles in the last {AMPLITUDE_WINDOW_S * 1e6:g} us, "
                        f"no steady oscillation")
    lengths = np.diff(edges)[last]
    if np.any(np.abs(lengths / period - 1) > 0.25):
        raise WaveError("XI cycles in the last window don't follow the CLK period; "
                        "no steady oscillation")

    final = swing[last].mean()
    if final <= 0:
        raise WaveError("XI has no swing")
    outside = np.abs(swing / final - 1) > SETTLE_BAND
    if np.any(outside[last]):
        raise WaveError(f"XI amplitude is still outside {SETTLE_BAND:.0%} of {final:.4g} V "
                        "in the last window")

    # last cycle outside the band, then interpolate the band edge up to the next one
    out_index = np.nonzero(outside)[0]
    if out_index.size == 0:
        settle_time = middle[0]
    else:
        before = out_index[-1]
        after = before + 1
        edge = final * (1 + SETTLE_BAND if swing[before] > final else 1 - SETTLE_BAND)
        share = (edge - swing[before]) / (swing[after] - swing[before])
        settle_time = middle[before] + share * (middle[after] - middle[before])
    settle_cycles = max(settle_time - ramp_end, 0.0) / period
    return final, settle_cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp-end", type=float, required=True,
                        help="end of the supply ramp, s")
    parser.add_argument("--wave", default=WAVE_FILE, help="file in SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        vdd_text = os.environ.get("SIGNOFF_VDD")
        if not folder:
            raise WaveError("SIGNOFF_DIR is not set")
        if not vdd_text:
            raise WaveError("SIGNOFF_VDD is not set")
        try:
            vdd = float(vdd_text)
        except (TypeError, ValueError):
            raise WaveError(f"SIGNOFF_VDD is {vdd_text!r}, not a voltage") from None
        if not vdd > 0:
            raise WaveError(f"SIGNOFF_VDD is {vdd}")

        time, xi, clk = read_wave(Path(folder) / args.wave)
        if time[-1] - args.ramp_end < CLOCK_WINDOW_S:
            raise WaveError("the run ends too soon after the supply ramp")
        period, duty = clock_figures(time, clk, vdd)
        xi_vpp, settle_cycles = amplitude_figures(time, xi, period, args.ramp_end)
    except WaveError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1

    print(f"fout_mhz = {1e-6 / period:.6f}")
    print(f"duty_pct = {100 * duty:.3f}")
    print(f"xi_vpp = {xi_vpp:.4f}")
    print(f"settle_cycles = {settle_cycles:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
