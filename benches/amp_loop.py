#!/usr/bin/env python3
"""Phase margin of the amplitude loop with the scaled and the real crystal, from block runs."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 24e6
NGSPICE_TIMEOUT_S = 900
ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|no such vector|measure .* failed", re.IGNORECASE)

# Crystals of the bench, motional inductance in H
CRYSTALS = {"scaled": 113.6e-6, "real": 10.998e-3}
ESRS = (20.0, 80.0)

# Forced-current runs: three core currents at two XI amplitudes each
RN_CURRENTS = (40e-6, 120e-6, 360e-6)
RN_AMPLITUDES = (0.5, 0.85)
# drive current per volt of XI swing, peak per peak to peak, near code 32
DRIVE_PER_VPP = 1.94e-3
RN_LEVEL_S = 8e-6
RN_FAST_S = 3e-6
RN_WINDOW_CYCLES = 24

# Steps of the core current and of the drive at each operating point, for XI's DC level
# Each step is read against a run from the same start with no step, because XI's level still drifts by
# a few mV over the following tens of us, as much as a step moves it.
DYN_STEP = 0.05
DYN_START_S = 7e-6
DYN_RECORD_S = 10e-6

# Detector run: static levels, a small step up and back down at the middle level, then a step of XI's DC level
DET_LEVELS = (0.4, 0.55, 0.7, 0.85, 1.0)
DET_LEVEL_S = 2.5e-6
DET_STEP = 0.05
DET_STEP_S = 4e-6
DET_DC_STEP_V = 0.01
DET_WINDOW_CYCLES = 12

# VSET drifts back to the replica's level through its 1.2 ms filter during the whole run, by up to
# 0.2 mV/us. A line fitted to the record before each detector step is taken off as its baseline.
DRIFT_FIT_S = 1.5e-6
DRIFT_RESIDUAL_SHARE = 0.01

# Detector .ac at XI's DC level: its shape below the join, the step records above it
DET_AC_JOIN_HZ = 40e3
DET_AC_AGREE = 0.04
DET_AC_FLAT = 0.01

# Loop gain from 1 Hz, two decades below VSET's corner and the real crystal's envelope pole
LOOP_FREQUENCY = np.logspace(0, 7, 1401)

# Settling tests on the last two windows of each level
RN_SETTLED_OHM = 1.0
RN_SETTLED_SHARE = 0.02
DET_SETTLED_V = 0.5e-3
STEP_SETTLED_SHARE = 0.02


class LoopError(Exception):
    pass


# Signal processing

def read_wrdata(path):
    """Header words and numbers of an ngspice wrdata file with wr_vecnames."""
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise LoopError(f"{path.name}: {error}") from None
    return header, data


def read_columns(path, names):
    """Columns of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    header, data = read_wrdata(path)
    if [word.lower() for word in header] != [name.lower() for name in names]:
        raise LoopError(f"{path.name}: header is {' '.join(header)!r}, expected {' '.join(names)!r}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise LoopError(f"{path.name}: expected {len(names)} columns of data, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name}: holds NaN or infinite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise LoopError(f"{path.name}: the sweep runs backwards")
    return data.T


def window_grid(end, cycles, frequency=FREQUENCY, points=64):
    period = 1.0 / frequency
    return np.linspace(end - cycles * period, end, cycles * points, endpoint=False)


def sample(time, value, grid):
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise LoopError(f"window {grid[0]:.4g} to {grid[-1]:.4g} s is outside the run")
    return np.interp(grid, time, value)


def phasor(grid, value, frequency=FREQUENCY):
    """Complex amplitude of the fundamental, as value = Re(P exp(j w t)), over whole cycles."""
    return 2.0 * np.mean(value * np.exp(-2j * math.pi * frequency * grid))


def peak_to_peak(grid, value, points=64):
    """Mean peak to peak of the cycles on a grid of whole cycles."""
    cycles = value.reshape(-1, points)
    return float(np.mean(cycles.max(axis=1) - cycles.min(axis=1)))


def rn_point(time, xi, xo, iout, end, drive, cycles=RN_WINDOW_CYCLES):
    """Negative resistance, XI swing and core current over the window that ends at END.

    The drive current is drive*sin(w t) into XI, whose phasor is -j*drive.
    """
    grid = window_grid(end, cycles)
    voltage = phasor(grid, sample(time, xi, grid) - sample(time, xo, grid))
    impedance = voltage / (-1j * drive)
    return (-impedance.real, peak_to_peak(grid, sample(time, xi, grid)),
            float(np.mean(sample(time, iout, grid))))


def settled_rn(time, xi, xo, iout, end, drive, label):
    """The point at END, after checking it against the window just before."""
    now = rn_point(time, xi, xo, iout, end, drive)
    before = rn_point(time, xi, xo, iout, end - RN_WINDOW_CYCLES / FREQUENCY, drive)
    limit = max(RN_SETTLED_OHM, RN_SETTLED_SHARE * abs(now[0]))
    if abs(now[0] - before[0]) > limit or abs(now[1] / before[1] - 1) > 0.005:
        raise LoopError(f"{label}: not settled, R_n {before[0]:.2f} then {now[0]:.2f} Ohm, "
                        f"XI {before[1]:.4f} then {now[1]:.4f} Vpp")
    return now


def cycle_mean(time, value, start, stop, frequency=FREQUENCY, points=64):
    """Running one-cycle mean of VALUE on a uniform grid from START to STOP (centred)."""
    period = 1.0 / frequency
    grid = np.arange(start - period / 2, stop + period / 2, period / points)
    uniform = sample(time, value, grid)
    kernel = np.ones(points) / points
    mean = np.convolve(uniform, kernel, mode="valid")
    centre = grid[: mean.size] + (points - 1) * period / points / 2
    return centre, mean


def step_record(centre, mean, step_time, size, drift=False, period=1.0 / FREQUENCY):
    """Times after STEP_TIME and the response to a unit step there, from one-cycle means.

    The level before the step comes from windows that end before it. With DRIFT it is a line fitted over
    DRIFT_FIT_S and carried on past the step.
    """
    clear = centre <= step_time - period / 2
    after = centre >= step_time
    if np.count_nonzero(after) < 2:
        raise LoopError("too little record after the step")
    if drift:
        fit = clear & (centre >= step_time - period / 2 - DRIFT_FIT_S)
        if np.count_nonzero(fit) < 16:
            raise LoopError("too little record before the step to fit its drift")
        slope, level = np.polyfit(centre[fit] - step_time, mean[fit], 1)
        residual = float(np.max(np.abs(mean[fit] - level - slope * (centre[fit] - step_time))))
        baseline = level + slope * (centre[after] - step_time)
    else:
        before = mean[clear]
        if before.size < 8:
            raise LoopError("too little record before the step")
        baseline = before[-8:].mean()
    t = centre[after] - step_time
    h = (mean[after] - baseline) / size
    if drift and residual > DRIFT_RESIDUAL_SHARE * np.max(np.abs(h * size)):
        raise LoopError(f"the record before the step strays {residual * 1e3:.3g} mV from a straight drift, "
                        f"against a response of up to {np.max(np.abs(h * size)) * 1e3:.3g} mV")
    return t, h


def frequency_response(t, h):
    """H(f) of a unit step response h(t), settled by the record's end.

    H(s) = s * integral of h over the record + h(end) * exp(-s T).
    """
    def response(frequency):
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        integral = np.empty(s.size, dtype=complex)
        # in blocks, to keep the weight matrix small
        for first in range(0, s.size, 64):
            block = s[first:first + 64, None]
            integral[first:first + 64] = np.trapezoid(h[None, :] * np.exp(-block * t[None, :]), t, axis=1)
        return s * integral + h[-1] * np.exp(-s * t[-1])

    return response


def step_response(centre, mean, step_time, size, drift=False, period=1.0 / FREQUENCY):
    """Final value and frequency response H(f) of a step of SIZE applied at STEP_TIME."""
    t, h = step_record(centre, mean, step_time, size, drift, period)
    return h[-1], frequency_response(t, h)


def check_settled(t, h, label, cycles=DET_WINDOW_CYCLES, frequency=FREQUENCY):
    """Fails unless the means of h over the record's last two spans of CYCLES differ by at most
    STEP_SETTLED_SHARE of h's largest value.
    """
    span = cycles / frequency
    last = h[t > t[-1] - span]
    before = h[(t > t[-1] - 2 * span) & (t <= t[-1] - span)]
    if last.size == 0 or before.size == 0:
        raise LoopError(f"{label}: the record is too short to check that it settled")
    if abs(last.mean() - before.mean()) > STEP_SETTLED_SHARE * np.max(np.abs(h)):
        raise LoopError(f"{label}: not settled by the end of its record, {before.mean():.4g} then {last.mean():.4g}")


# Loop composition

def interpolate_log(x_points, y_points, x):
    """Piecewise-linear interpolation in log x, extrapolating the end segments."""
    logs = np.log(np.asarray(x_points, dtype=float))
    values = np.asarray(y_points)
    position = np.log(x)
    index = int(np.clip(np.searchsorted(logs, position) - 1, 0, len(logs) - 2))
    share = (position - logs[index]) / (logs[index + 1] - logs[index])
    return values[index] + share * (values[index + 1] - values[index])


def quadratic_log(currents, values, current):
    """Value and slope d/dI at CURRENT of a quadratic in ln(I) through the three nearest points."""
    logs = np.log(np.asarray(currents, dtype=float))
    order = np.argsort(np.abs(logs - math.log(current)))[:3]
    coefficients = np.polyfit(logs[order], np.asarray(values)[order], 2)
    u = math.log(current)
    value = np.polyval(coefficients, u)
    slope = np.polyval(np.polyder(coefficients), u) / current
    return float(value), float(slope)


class NegativeResistance:
    """R_n(I, A) on a grid of core currents, linear in A between two levels at each current."""

    def __init__(self, points):
        # points: list over currents of ((R1, A1, I1), (R2, A2, I2))
        self.currents = np.array([0.5 * (low[2] + high[2]) for low, high in points])
        if np.any(np.diff(self.currents) <= 0):
            raise LoopError("the core currents of the forced runs are not increasing")
        self.points = points

    def at_amplitude(self, amplitude):
        values = []
        slopes = []
        for (r1, a1, _), (r2, a2, _) in self.points:
            if abs(a2 - a1) < 0.05:
                raise LoopError(f"two drive levels gave {a1:.3f} and {a2:.3f} Vpp, too close")
            slope = (r2 - r1) / (a2 - a1)
            values.append(r1 + slope * (amplitude - a1))
            slopes.append(slope)
        return np.array(values), np.array(slopes)

    def value(self, current, amplitude):
        values, slopes = self.at_amplitude(amplitude)
        r, dr_di = quadratic_log(self.currents, values, current)
        dr_da = float(interpolate_log(self.currents, slopes, current))
        return r, dr_di, dr_da


def operating_point(rn, detector_levels, detector_vdet, reg_shift_current, esr):
    """XI amplitude A0 and core current I0 where the static loop meets R_n(I0, A0) = ESR.

    detector_vdet(A) is the detector's static output, reg_shift_current(VDET) the core current.
    """
    amplitudes = np.linspace(min(detector_levels), max(detector_levels), 241)
    residual = []
    for amplitude in amplitudes:
        vdet = float(np.interp(amplitude, detector_levels, detector_vdet))
        current = reg_shift_current(vdet)
        if current <= 0:
            residual.append(np.nan)
            continue
        residual.append(rn.value(current, amplitude)[0] - esr)
    residual = np.array(residual)
    valid = np.isfinite(residual)
    crossing = np.nonzero(valid[:-1] & valid[1:] & (residual[:-1] > 0) & (residual[1:] <= 0))[0]
    if crossing.size != 1:
        raise LoopError(f"ESR {esr:g} Ohm: the static loop has {crossing.size} operating points "
                        f"between {amplitudes[0]:.2f} and {amplitudes[-1]:.2f} Vpp")
    n = crossing[0]
    share = residual[n] / (residual[n] - residual[n + 1])
    amplitude = amplitudes[n] + share * (amplitudes[n + 1] - amplitudes[n])
    vdet = float(np.interp(amplitude, detector_levels, detector_vdet))
    return amplitude, reg_shift_current(vdet), vdet


def loop_gain(frequency, regulator, detector, plant_gain, envelope_pole):
    """Loop gain L(f), positive at DC for negative feedback.

    regulator: dI/dVDET, detector: dVDET/dA (negative), plant: dA/dI with one pole.
    """
    s = 2j * math.pi * frequency
    plant = plant_gain * envelope_pole / (s + envelope_pole)
    return -regulator * detector * plant


def phase_margin(frequency, gain, label):
    """Phase margin in degrees, the least over every unity crossing, and the frequency of that crossing."""
    magnitude = np.abs(gain)
    if gain[0].real <= 0 or abs(gain[0].imag) > abs(gain[0].real):
        raise LoopError(f"{label}: the loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, "
                        "not negative feedback")
    if magnitude[0] < 1:
        raise LoopError(f"{label}: the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, "
                        "below 1, so the loop does not regulate")
    if magnitude[-1] >= 1:
        raise LoopError(f"{label}: the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_m = np.log10(magnitude)
    log_f = np.log10(frequency)
    crossings = []
    for index in np.nonzero((log_m[:-1] >= 0) != (log_m[1:] >= 0))[0]:
        share = -log_m[index] / (log_m[index + 1] - log_m[index])
        crossover = 10 ** (log_f[index] + share * (log_f[index + 1] - log_f[index]))
        margin = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((float(margin), float(crossover)))
    return min(crossings)


# Detector's slow paths

def sweep_value(frequency, points, values, label):
    """Complex VALUES on the sweep POINTS at FREQUENCY, linear in log f; nothing outside the sweep."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.min() < points[0] * (1 - 1e-9) or frequency.max() > points[-1] * (1 + 1e-9):
        raise LoopError(f"{label}: {frequency.min():.3g} to {frequency.max():.3g} Hz is outside its sweep, "
                        f"{points[0]:.3g} to {points[-1]:.3g} Hz")
    position = np.log(frequency)
    logs = np.log(points)
    values = np.asarray(values, dtype=complex)
    return np.interp(position, logs, values.real) + 1j * np.interp(position, logs, values.imag)


def join_slow(record, points, values, join, label):
    """RECORD above JOIN; below it the shape of the .ac VALUES, scaled to meet RECORD at JOIN."""
    scale = complex(record(join)[0] / sweep_value(join, points, values, label)[0])

    def response(frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        out = np.empty(frequency.size, dtype=complex)
        low = frequency < join
        if np.any(low):
            out[low] = scale * sweep_value(frequency[low], points, values, label)
        if np.any(~low):
            out[~low] = record(frequency[~low])
        return out

    return response


def record_against_ac(record, points, values, join, label):
    """A log line comparing RECORD with the .ac at half, one and two times JOIN; too far apart fails."""
    near = join * np.array([0.5, 1.0, 2.0])
    ratios = record(near) / sweep_value(near, points, values, label)
    text = ", ".join(f"{abs(ratio):.4f} at {math.degrees(np.angle(ratio)):+.2f} deg ({f / 1e3:g} kHz)"
                     for ratio, f in zip(ratios, near))
    worst = float(np.max(np.abs(ratios - 1)))
    if worst > DET_AC_AGREE:
        raise LoopError(f"{label}: the step record and the .ac are {worst:.1%} apart near the join, "
                        f"record over .ac {text}")
    return f"join {label}: record over .ac {text}"


def detector_paths(swing_records, level_records, ac, join=DET_AC_JOIN_HZ):
    """H_det of each step direction, H_dc, and log lines, with the slow paths of the .ac below JOIN.

    swing_records: (VDET, VSET) responses per Vpp for each direction. level_records: (VDET, VSET) responses
    per volt of XI's DC level. ac: frequency and the .ac responses of VDET, VSET and pk to XI's DC level.
    The swing reaches VSET through pk, so its VSET share follows the pk-to-VSET transfer below JOIN.
    """
    points, vdet_ac, vset_ac, pk_ac = ac
    if points[0] > LOOP_FREQUENCY[0] * (1 + 1e-9) or points[-1] < 2 * join:
        raise LoopError(f"the detector's .ac runs from {points[0]:.3g} to {points[-1]:.3g} Hz, "
                        f"short of {LOOP_FREQUENCY[0]:.3g} to {2 * join:.3g} Hz")
    transfer = vset_ac / pk_ac
    near = sweep_value(join * np.array([0.5, 1.0, 2.0]), points, transfer, "pk to VSET")
    change = float(np.max(np.abs(near / near[1] - 1)))
    if change > DET_AC_FLAT:
        raise LoopError(f"the pk-to-VSET transfer changes by {change:.2%} within an octave of the join, "
                        "so VSET's filter is not done there")
    log = [f"join pk to VSET: {abs(near[1]):.4f} at {math.degrees(np.angle(near[1])):+.2f} deg "
           f"at {join / 1e3:g} kHz, {change:.2%} change over an octave either side"]

    responses = []
    for vdet, vset in swing_records:
        vset_share = join_slow(vset, points, transfer, join, "pk to VSET")
        responses.append(lambda frequency, vdet=vdet, vset_share=vset_share: vdet(frequency) - vset_share(frequency))

    parts = []
    for record, values, name in zip(level_records, (vdet_ac, vset_ac), ("VDET", "VSET")):
        label = f"{name} per volt of XI's DC level"
        log.append(record_against_ac(record, points, values, join, label))
        parts.append(join_slow(record, points, values, join, label))

    def level(frequency):
        return parts[0](frequency) - parts[1](frequency)

    return responses, level, log


# Simulation

def run_ngspice(deck, workdir):
    log = workdir / (deck.stem + ".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise LoopError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice ran over {NGSPICE_TIMEOUT_S} s on {deck.name}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise LoopError(f"ngspice failed on {deck.name}: {detail} (see {log.name})")
    return text


def write_deck(path, template, header, netlist, parameters, extra=()):
    lines = Path(template).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    if parameters:
        out.append(".param " + " ".join(f"{name}={float(value)!r}" for name, value in parameters.items()))
    out += list(extra)

    # a control section sees no parameters, so its {name} fields are filled in here
    control = False
    for line in lines[1:]:
        words = line.strip().lower().split()
        if words and words[0] == ".control":
            control = True
        elif words and words[0] == ".endc":
            control = False
        elif control:
            for name, value in parameters.items():
                line = line.replace("{" + name + "}", repr(float(value)))
            if re.search(r"\{\w+\}", line):
                raise LoopError(f"{Path(template).name}: no value for the field in {line.strip()!r}")
        out.append(line)
    path.write_text("\n".join(out) + "\n")


def forced_runs(workdir, header, netlist, template):
    """One run a current and a drive level, each from the operating point with no swing."""
    points = []
    period = 1.0 / FREQUENCY
    end = round(RN_LEVEL_S / period) * period
    for index, current in enumerate(RN_CURRENTS):
        levels = []
        for level, amplitude in enumerate(RN_AMPLITUDES):
            drive = DRIVE_PER_VPP * amplitude
            name = f"amp_loop_rn{index}_{level}"
            deck = workdir / f"{name}.sp"
            write_deck(deck, template, header, netlist,
                       {"ibias": current, "idrive": drive, "fdrive": FREQUENCY, "tfast": RN_FAST_S,
                        "tstep": 2 * end, "istep": 0.0, "idstep": 0.0, "tstop": end})
            wave = workdir / "amp_loop_rn.txt"
            wave.unlink(missing_ok=True)
            run_ngspice(deck, workdir)
            time, xi, xo, iout = read_columns(wave, ["time", "v(xi)", "v(xo)", "i(vsense)"])
            wave.rename(workdir / f"{name}.txt")
            label = f"forced run at {current * 1e6:g} uA and {amplitude:g} Vpp"
            levels.append(settled_rn(time, xi, xo, iout, end, drive, label))
        points.append(tuple(levels))
    return points


def xi_level_paths(workdir, header, netlist, template, current, amplitude, tag):
    """Responses of XI's DC level per ampere of core current and per Vpp of swing at (current, amplitude).

    One run steps the core current by -DYN_STEP, one steps the drive by +DYN_STEP, and one takes no step.
    Each response is read from the difference between its run and the one with no step.
    """
    period = 1.0 / FREQUENCY
    start = round(DYN_START_S / period) * period
    end = start + round(DYN_RECORD_S / period) * period
    drive = DRIVE_PER_VPP * amplitude
    runs = {}
    for kind, current_step, drive_step in (("still", 0.0, 0.0), ("current", -DYN_STEP * current, 0.0),
                                           ("drive", 0.0, DYN_STEP * drive)):
        name = f"amp_loop_{kind}_{tag}"
        deck = workdir / f"{name}.sp"
        write_deck(deck, template, header, netlist,
                   {"ibias": current, "idrive": drive, "fdrive": FREQUENCY, "tfast": RN_FAST_S,
                    "tstep": start, "istep": current_step, "idstep": drive_step, "tstop": end})
        wave = workdir / "amp_loop_rn.txt"
        wave.unlink(missing_ok=True)
        run_ngspice(deck, workdir)
        runs[kind] = read_columns(wave, ["time", "v(xi)", "v(xo)", "i(vsense)"])
        wave.rename(workdir / f"{name}.txt")

    still = runs["still"]
    still_end = rn_point(*still, end, drive)
    still_mean = cycle_mean(still[0], still[1], start - 0.5e-6, end - period)[1]
    paths = []
    for kind in ("current", "drive"):
        time, xi, xo, iout = runs[kind]
        after = rn_point(time, xi, xo, iout, end, drive * (1 + (DYN_STEP if kind == "drive" else 0.0)))
        size = after[2] - still_end[2] if kind == "current" else after[1] - still_end[1]
        if abs(size) < 0.2 * DYN_STEP * abs(current if kind == "current" else amplitude):
            raise LoopError(f"{kind} step, {tag}: the step took only {size:.3g}")
        centre, mean = cycle_mean(time, xi, start - 0.5e-6, end - period)
        # the drive's step starts on a peak, a quarter period late
        step_time = start + (period / 4 if kind == "drive" else 0.0)
        t, h = step_record(centre, mean - still_mean, step_time, size)
        check_settled(t, h, f"XI's DC level after the {kind} step, {tag}")
        paths.append(frequency_response(t, h))
    return paths


def detector_table():
    """Times and amplitudes of the carrier, level ends and the step times."""
    period = 1.0 / FREQUENCY
    level_cycles = round(DET_LEVEL_S / period)
    step_cycles = round(DET_STEP_S / period)
    corners = []
    ends = []
    t = 0.0
    for amplitude in DET_LEVELS:
        corners.append((t, amplitude))
        t += level_cycles * period
        corners.append((t, amplitude))
        ends.append(t)
    middle = DET_LEVELS[len(DET_LEVELS) // 2]
    steps = []
    # the last segment steps XI's DC level instead
    for amplitude in (middle, middle * (1 + DET_STEP), middle, middle):
        steps.append(t)
        corners.append((t, amplitude))
        t += step_cycles * period
        corners.append((t, amplitude))
    return corners, ends, steps, t


def detector_run(workdir, header, netlist, template, xi_level):
    corners, ends, steps, stop = detector_table()
    # a step in the table takes 1 ps, at a zero crossing of the carrier
    pairs = []
    previous = None
    for t, amplitude in corners:
        if previous is not None and previous[0] == t:
            t += 1e-12
        pairs.append(f"{t!r}, {amplitude!r}")
        previous = (t, amplitude)
    level = f"pwl(time, 0, 0, {steps[3]!r}, 0, {steps[3] + 1e-12!r}, {DET_DC_STEP_V!r}, {stop!r}, {DET_DC_STEP_V!r})"
    source = (f"bxi xi 0 v = {xi_level!r} + {level} + 0.5 * pwl(time, {', '.join(pairs)})"
              f" * sin({2 * math.pi * FREQUENCY!r}*time)")
    deck = workdir / "amp_loop_det.sp"
    write_deck(deck, template, header, netlist, {"tstop": stop}, extra=[source])
    wave = workdir / "amp_loop_det.txt"
    wave.unlink(missing_ok=True)
    run_ngspice(deck, workdir)
    time, xi, vdet, vset = read_columns(wave, ["time", "v(xi)", "v(vdet)", "v(vset)"])

    period = 1.0 / FREQUENCY
    levels = []
    for amplitude, end in zip(DET_LEVELS, ends):
        grid = window_grid(end, DET_WINDOW_CYCLES)
        now = float(np.mean(sample(time, vdet, grid)))
        before = float(np.mean(sample(time, vdet, grid - DET_WINDOW_CYCLES * period)))
        if abs(now - before) > DET_SETTLED_V:
            raise LoopError(f"detector at {amplitude:g} Vpp: not settled, VDET {before:.4f} then {now:.4f} V")
        swing = peak_to_peak(grid, sample(time, xi, grid))
        levels.append((swing, now))
    swings = np.array([level[0] for level in levels])
    outputs = np.array([level[1] for level in levels])
    if np.any(np.diff(swings) <= 0) or np.any(np.diff(outputs) >= 0):
        raise LoopError("VDET does not fall as the XI swing grows")

    # VDET and VSET separately, since VSET's share rolls off below its filter's corner
    def records(start, stop, size):
        out = []
        for signal in (vdet, vset):
            centre, mean = cycle_mean(time, signal, start - DRIFT_FIT_S - period, stop - period)
            out.append(step_record(centre, mean, start, size, drift=True))
        (t, h_vdet), (_, h_vset) = out
        return t, h_vdet, h_vset

    middle = DET_LEVELS[len(DET_LEVELS) // 2]
    swing_records = []
    for start, size, direction in ((steps[1], middle * DET_STEP, "up"), (steps[2], -middle * DET_STEP, "down")):
        t, h_vdet, h_vset = records(start, start + DET_STEP_S, size)
        check_settled(t, h_vdet - h_vset, f"detector's swing step {direction}")
        swing_records.append((frequency_response(t, h_vdet), frequency_response(t, h_vset)))
    t, h_vdet, h_vset = records(steps[3], stop, DET_DC_STEP_V)
    level_records = (frequency_response(t, h_vdet), frequency_response(t, h_vset))
    return swings, outputs, swing_records, level_records


def detector_ac_run(workdir, header, netlist, template, xi_level):
    """Frequency and the responses of VDET, VSET and pk to XI's DC level, from the .ac at that level."""
    deck = workdir / "amp_loop_det_ac.sp"
    write_deck(deck, template, header, netlist, {"xi_level": xi_level})
    wave = workdir / "amp_loop_det_ac.txt"
    wave.unlink(missing_ok=True)
    run_ngspice(deck, workdir)
    frequency, columns = read_ac(wave, ["v(vdet)", "v(vset)", "v(xdet.pk)"])
    return (frequency, *columns)


def regulator_run(workdir, header, netlist, template):
    deck = workdir / "amp_loop_reg.sp"
    write_deck(deck, template, header, netlist, {})
    for stale in workdir.glob("amp_loop_reg_*"):
        stale.unlink()
    text = run_ngspice(deck, workdir)
    shift, iout = read_columns(workdir / "amp_loop_reg_dc.txt", ["v-sweep", "iout"])
    points = []
    for match in re.finditer(r"^reg_point (\d+) vdet (\S+) iout (\S+)", text, re.MULTILINE):
        index = int(match[1])
        frequency, (gain,) = read_ac(workdir / f"amp_loop_reg_ac_{index}")
        points.append((float(match[3]), float(match[2]), frequency, gain))
    if len(points) < 3:
        raise LoopError(f"the regulator run gave {len(points)} small-signal points")
    points.sort(key=lambda point: point[0])
    return shift, iout, points


def read_ac(path, names=("gain",)):
    """Frequency and one complex array a name, from wrdata of complex vectors with wr_vecnames."""
    header, data = read_wrdata(path)
    expected = ["frequency"] + [name.lower() for name in names for _ in range(2)]
    if [word.lower() for word in header] != expected or data.shape[1] != len(expected):
        raise LoopError(f"{path.name}: header is {' '.join(header)!r}, expected {' '.join(expected)!r}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name}: holds no usable sweep")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path.name}: the frequencies do not rise")
    return frequency, [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(len(names))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rn-deck", default="benches/amp_loop_rn.sp")
    parser.add_argument("--det-deck", default="benches/amp_loop_det.sp")
    parser.add_argument("--reg-deck", default="benches/amp_loop_reg.sp")
    parser.add_argument("--det-ac-deck", default="benches/amp_loop_det_ac.sp")
    parser.add_argument("--xi-level", type=float, default=0.45, help="XI's DC level in regulation, V")
    args = parser.parse_args(argv)

    try:
        workdir = Path(os.environ.get("SIGNOFF_DIR", ""))
        netlist = os.environ.get("SIGNOFF_NETLIST")
        header = os.environ.get("SIGNOFF_HEADER")
        if not os.environ.get("SIGNOFF_DIR") or not workdir.is_dir():
            raise LoopError("SIGNOFF_DIR is not set to a folder")
        if not netlist or not Path(netlist).is_file():
            raise LoopError("SIGNOFF_NETLIST is not set to a file")
        if header is None or not Path(header).is_file():
            raise LoopError("SIGNOFF_HEADER is not set to a file")
        header = Path(header).resolve()
        netlist = Path(netlist).resolve()

        reg_points = regulator_run(workdir, header, netlist, args.reg_deck)[2]
        swings, outputs, swing_records, level_records = detector_run(workdir, header, netlist, args.det_deck,
                                                                      args.xi_level)
        ac = detector_ac_run(workdir, header, netlist, args.det_ac_deck, args.xi_level)
        responses, level_response, log = detector_paths(swing_records, level_records, ac)
        rn = NegativeResistance(forced_runs(workdir, header, netlist, args.rn_deck))

        def xi_level_responses(esr, current, amplitude):
            return xi_level_paths(workdir, header, netlist, args.rn_deck, current, amplitude, f"esr{esr:g}")

        figures = compose(rn, swings, outputs, responses, reg_points, level_response, xi_level_responses)
    except (LoopError, OSError) as error:
        print(f"amp_loop: {error}", file=sys.stderr)
        return 1

    for line in log:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


def compose(rn, swings, outputs, responses, reg_points, level_response=None, xi_level_paths=None,
            frequency=LOOP_FREQUENCY):
    """Figures of both crystals at both ESRs; the margins are the worst of every case.

    responses are H_det(f) for each direction of the detector's step. level_response(f) is H_dc, VDET - VSET
    per volt of XI's DC level. xi_level_paths(esr, I0, A0) gives the responses of XI's DC level per ampere
    of core current and per Vpp of swing at that operating point. Without them the loop is the envelope
    path alone.
    """
    reg_currents = np.array([point[0] for point in reg_points])
    reg_vdet = np.array([point[1] for point in reg_points])
    if np.any(np.diff(reg_vdet) <= 0):
        raise LoopError("the core current does not rise with VDET")

    def current_at(vdet):
        return float(np.exp(np.interp(vdet, reg_vdet, np.log(reg_currents), left=np.nan, right=np.nan)))

    s = 2j * math.pi * frequency
    figures = []
    margins = {name: [] for name in CRYSTALS}
    for esr in ESRS:
        amplitude, current, vdet = operating_point(rn, swings, outputs, current_at, esr)
        if not math.isfinite(current):
            raise LoopError(f"ESR {esr:g} Ohm: the operating point is outside the regulator's range")
        _, dr_di, dr_da = rn.value(current, amplitude)
        if dr_di <= 0 or dr_da >= 0:
            raise LoopError(f"ESR {esr:g} Ohm: dR_n/dI = {dr_di:.4g} and dR_n/dA = {dr_da:.4g}, "
                            "the core's negative resistance has the wrong slopes")
        plant_gain = dr_di / abs(dr_da)
        responses_at = [sweep_value(frequency, point[2], point[3], "the regulator's .ac") for point in reg_points]
        regulator = interpolate_log(reg_currents, responses_at, current)
        if xi_level_paths is None:
            per_current = per_swing = np.zeros(frequency.size)
            level = np.zeros(frequency.size)
        else:
            per_current, per_swing = (np.asarray(path(frequency)) for path in xi_level_paths(esr, current, amplitude))
            level = np.asarray(level_response(frequency))
        tag = f"esr{esr:g}"
        figures += [(f"a0_{tag}_vpp", amplitude), (f"i0_{tag}_ua", current * 1e6),
                    (f"plant_{tag}_vpp_per_ma", plant_gain * 1e-3)]
        for crystal, inductance in CRYSTALS.items():
            figures.append((f"pole_{crystal}_{tag}_hz", amplitude * abs(dr_da) / (2 * inductance) / (2 * math.pi)))
        for direction, response in zip(("up", "down"), responses):
            detector = response(frequency)
            for crystal, inductance in CRYSTALS.items():
                pole = amplitude * abs(dr_da) / (2 * inductance)
                envelope = plant_gain * pole / (s + pole)
                # VDET - VSET sees the swing through the detector and XI's DC level through the coupling
                swing_path = -regulator * detector * envelope
                level_path = -regulator * level * (per_current + per_swing * envelope)
                label = f"{crystal} crystal, ESR {esr:g} Ohm, step {direction}"
                margin, crossover = phase_margin(frequency, swing_path + level_path, label)
                at = np.argmin(np.abs(np.log(frequency / crossover)))
                margins[crystal].append(margin)
                name = f"{crystal}_{tag}_{direction}"
                figures.append((f"fc_{name}_khz", crossover * 1e-3))
                figures.append((f"pm_{name}_deg", margin))
                figures.append((f"level_share_{name}", abs(level_path[at]) / abs(swing_path[at])))
    figures.append(("pm_scaled_deg", min(margins["scaled"])))
    figures.append(("pm_real_deg", min(margins["real"])))
    return figures


if __name__ == "__main__":
    sys.exit(main())
