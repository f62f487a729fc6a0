#!/usr/bin/env python3
"""XI amplitude, settling and latch levels around the restart bench's crystal stop."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from osc_post import WaveError, crossings, read_columns, xi_cycles

WAVE_FILE = "restart_wave.txt"
TIMES_FILE = "restart_times.txt"
TABLE_FILE = "restart_table.csv"
HEADER = ["time", "v(xi)", "v(xdut.vdet)", "v(xdut.vset)", "v(xdut.reg)",
          "v(xdut.xdet.track)", "v(xdut.xdet.vsr)"]
TIMES = ["stop_at", "stop_end", "run_end"]

BEFORE_WINDOW_S = 10e-6
END_WINDOW_S = 10e-6
STOP_WINDOW_S = 2e-6
AFTER_SPAN_S = 1e-3
BACK_BAND = 0.10
SETTLE_BAND = 0.02
MIN_CYCLES = 20
TABLE_STEP_S = 10e-6
TABLE_PERIODS = 24


def read_times(path):
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    times = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        try:
            times[name] = float(value)
        except ValueError:
            raise WaveError(f"{path.name} line {number}: {line.strip()!r} is not 'name = number'") from None
        if not equals or name not in TIMES:
            raise WaveError(f"{path.name} line {number}: unexpected {line.strip()!r}")
    missing = [name for name in TIMES if name not in times]
    if missing:
        raise WaveError(f"{path.name} lacks {', '.join(missing)}")
    if not 0 < times["stop_at"] < times["stop_end"] < times["run_end"]:
        raise WaveError(f"{path.name}: the stop's times are out of order: {times}")
    return times


def read_wave(path):
    return dict(zip(["time", "xi", "vdet", "vset", "reg", "track", "vsr"], read_columns(path, HEADER)))


def window_mean(time, value, start, end):
    """Time average of VALUE from START to END, trapezoidal between samples."""
    first, past = np.searchsorted(time, [start, end], side="right")
    points = np.concatenate(([start], time[first:past], [end]))
    values = np.interp(points, time, value)
    return np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (end - start)


def xi_period(time, xi, start, end):
    """Mean period of XI's rising crossings of its own mean between START and END."""
    inside = (time >= start) & (time <= end)
    level = window_mean(time, xi, start, end)
    rises = crossings(time[inside], xi[inside], level, True)
    if rises.size < MIN_CYCLES + 1:
        raise WaveError(f"XI has {max(rises.size - 1, 0)} cycles in the {BEFORE_WINDOW_S * 1e6:g} us "
                        f"before the stop, fewer than {MIN_CYCLES}; it was not running")
    return (rises[-1] - rises[0]) / (rises.size - 1)


def steady_swing(edges, swing, period, start, end, where):
    """Mean cycle swing between START and END, which must hold a steady oscillation."""
    chosen = np.nonzero((edges[:-1] >= start) & (edges[1:] <= end))[0]
    if chosen.size < MIN_CYCLES:
        raise WaveError(f"XI has {chosen.size} cycles {where}, fewer than {MIN_CYCLES}")
    lengths = edges[chosen + 1] - edges[chosen]
    if np.any(np.abs(lengths / period - 1) > 0.25):
        raise WaveError(f"XI cycles {where} don't keep the period of {period * 1e9:.2f} ns")
    return swing[chosen].mean()


def settle_after(middle, swing, reference, release):
    """Time after RELEASE from which every cycle stays within SETTLE_BAND, or None."""
    outside = np.abs(swing / reference - 1) > SETTLE_BAND
    if outside[-1]:
        return None
    out_index = np.nonzero(outside)[0]
    if out_index.size == 0:
        return middle[0] - release

    # last cycle outside the band, then interpolate the band edge up to the next one
    before = out_index[-1]
    after = before + 1
    edge = reference * (1 + SETTLE_BAND if swing[before] > reference else 1 - SETTLE_BAND)
    share = (edge - swing[before]) / (swing[after] - swing[before])
    return middle[before] + share * (middle[after] - middle[before]) - release


def table_rows(wave, middle, swing, period, run_end):
    time = wave["time"]
    rows = []
    for at in np.arange(TABLE_STEP_S, run_end * (1 + 1e-9), TABLE_STEP_S):
        start = at - TABLE_PERIODS * period
        near = (middle >= start) & (middle <= at)
        if np.any(near):
            vpp = swing[near].mean()
        else:
            inside = (time >= start) & (time <= at)
            vpp = np.ptp(wave["xi"][inside]) if np.any(inside) else 0.0
        rows.append((at * 1e6, vpp,
                     window_mean(time, wave["xi"], start, at),
                     1e3 * window_mean(time, wave["vdet"] - wave["vset"], start, at),
                     1e3 * window_mean(time, wave["vset"] - wave["vsr"], start, at),
                     np.interp(at, time, wave["reg"]),
                     np.interp(at, time, wave["track"])))
    return rows


def write_table(path, rows):
    lines = ["time_us,xi_vpp,xi_mean_v,vdet_vset_mv,vset_vsr_mv,reg_v,track_v"]
    lines += [f"{row[0]:.0f}," + ",".join(f"{value:.5g}" for value in row[1:]) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def cycles(wave, times):
    """XI's period before the stop, and its cycles over the whole run."""
    time, xi = wave["time"], wave["xi"]
    stop_at, release, run_end = times["stop_at"], times["stop_end"], times["run_end"]
    if time[-1] < run_end * (1 - 1e-6):
        raise WaveError(f"the run ends at {time[-1] * 1e6:.3f} us, before {run_end * 1e6:.3f} us")
    if stop_at - BEFORE_WINDOW_S < time[0] or run_end - release < END_WINDOW_S:
        raise WaveError("the run leaves no room for the windows before the stop and at the end")
    if release - stop_at < STOP_WINDOW_S:
        raise WaveError(f"the stop is shorter than {STOP_WINDOW_S * 1e6:g} us")

    period = xi_period(time, xi, stop_at - BEFORE_WINDOW_S, stop_at)
    return (period, *xi_cycles(time, xi, period))


def measure(wave, times, period, edges, middle, swing):
    time, xi = wave["time"], wave["xi"]
    stop_at, release, run_end = times["stop_at"], times["stop_end"], times["run_end"]
    figures = {}
    notes = []

    before = steady_swing(edges, swing, period, stop_at - BEFORE_WINDOW_S, stop_at,
                          "in the window before the stop")
    figures["before_vpp"] = before

    inside = (time >= release - STOP_WINDOW_S) & (time <= release)
    figures["stop_vpp"] = np.ptp(xi[inside])
    if figures["stop_vpp"] > 0.5 * before:
        raise WaveError(f"XI still swings {figures['stop_vpp']:.4g} V at the end of the stop; "
                        "the crystal never stopped")

    # cycles that begin after the release
    released = edges[:-1] >= release
    restart_middle = middle[released]
    restart_swing = swing[released]
    back = np.nonzero(restart_swing >= (1 - BACK_BAND) * before)[0]
    if back.size == 0:
        raise WaveError(f"XI never comes back within {BACK_BAND:.0%} of {before:.4g} V "
                        "after the release")
    back_time = restart_middle[back[0]]
    figures["back_us"] = 1e6 * (back_time - release)

    span_end = min(release + AFTER_SPAN_S, run_end)
    span = (restart_middle >= back_time) & (restart_middle <= span_end)
    figures["low_vpp"] = restart_swing[span].min()
    figures["high_vpp"] = restart_swing[span].max()
    figures["low_pct"] = 100 * (figures["low_vpp"] / before - 1)
    figures["high_pct"] = 100 * (figures["high_vpp"] / before - 1)

    # The lowest swing above still holds the last cycles of the regrowth, near
    # -10%, so a shallower dip shows only from the first cycle within 2%.
    near = np.nonzero(np.abs(restart_swing / before - 1) <= SETTLE_BAND)[0]
    if near.size and restart_middle[near[0]] <= span_end:
        span = (restart_middle >= restart_middle[near[0]]) & (restart_middle <= span_end)
        figures["dip_vpp"] = restart_swing[span].min()
        figures["dip_pct"] = 100 * (figures["dip_vpp"] / before - 1)
    else:
        notes.append(f"XI's swing never comes within {SETTLE_BAND:.0%} of {before:.4g} V "
                     "after the release, so no dip is measured")

    figures["end_vpp"] = steady_swing(edges, swing, period, run_end - END_WINDOW_S, run_end,
                                      "in the last window")
    figures["end_pct"] = 100 * (figures["end_vpp"] / before - 1)

    settle = settle_after(restart_middle, restart_swing, before, release)
    if settle is None:
        last = 100 * (restart_swing[-1] / before - 1)
        notes.append(f"XI's swing never stays within {SETTLE_BAND:.0%} of {before:.4g} V "
                     f"after the release; its last cycle is {last:+.2f}% off")
    else:
        figures["settle_us"] = 1e6 * settle

    during = (time >= stop_at) & (time <= release)
    after = time >= release
    for node in ("reg", "track"):
        figures[f"{node}_stop_min_v"] = wave[node][during].min()
        figures[f"{node}_stop_max_v"] = wave[node][during].max()
        figures[f"{node}_after_min_v"] = wave[node][after].min()
        figures[f"{node}_after_max_v"] = wave[node][after].max()

    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default=WAVE_FILE, help="file in SIGNOFF_DIR")
    parser.add_argument("--times", default=TIMES_FILE, help="file in SIGNOFF_DIR")
    parser.add_argument("--table", default=TABLE_FILE, help="file written in SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        times = read_times(folder / args.times)
        wave = read_wave(folder / args.wave)
        period, edges, middle, swing = cycles(wave, times)

        # the table goes out first, so that a run whose restart fails still shows its course
        write_table(folder / args.table, table_rows(wave, middle, swing, period, times["run_end"]))
        figures, notes = measure(wave, times, period, edges, middle, swing)
    except WaveError as error:
        print(f"restart_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
