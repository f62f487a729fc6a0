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
DYN_STEP = 0.05
DYN_START_S = 7e-6
DYN_RECORD_S = 5e-6

# Detector run: static levels, a small step up and back down at the middle level, then a step of XI's DC level
DET_LEVELS = (0.4, 0.55, 0.7, 0.85, 1.0)
DET_LEVEL_S = 2.5e-6
DET_STEP = 0.05
DET_STEP_S = 4e-6
DET_DC_STEP_V = 0.01
DET_WINDOW_CYCLES = 12

# Settling tests on the last two windows of each level
RN_SETTLED_OHM = 1.0
RN_SETTLED_SHARE = 0.02
DET_SETTLED_V = 0.5e-3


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


def step_response(centre, mean, step_time, size):
    """Frequency response H(f) of a step of SIZE applied at STEP_TIME, settled by the end.

    H(s) = s * integral of h over the record + h(end) * exp(-s T), h the response to a unit step.
    """
    before = mean[centre < step_time]
    if before.size < 8:
        raise LoopError("too little record before the step")
    baseline = before[-8:].mean()
    after = centre >= step_time
    t = centre[after] - step_time
    h = (mean[after] - baseline) / size

    def response(frequency):
        s = 2j * math.pi * np.atleast_1d(frequency)[:, None]
        weights = np.exp(-s * t[None, :])
        integral = np.trapezoid(h[None, :] * weights, t, axis=1)
        return s[:, 0] * integral + h[-1] * np.exp(-s[:, 0] * t[-1])

    return h[-1], response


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
    """Phase margin in degrees at the highest unity crossing, and that frequency."""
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
    above = np.nonzero(magnitude >= 1)[0][-1]
    log_m = np.log10(magnitude)
    share = -log_m[above] / (log_m[above + 1] - log_m[above])
    crossover = 10 ** (np.log10(frequency[above])
                       + share * (np.log10(frequency[above + 1]) - np.log10(frequency[above])))
    margin = 180.0 + phase[above] + share * (phase[above + 1] - phase[above])
    return float(margin), float(crossover)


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


def xi_level_response(workdir, header, netlist, template, current, amplitude, kind, label):
    """Step response of XI's DC level in the forced circuit at (current, amplitude).

    kind "current" steps the core current by DYN_STEP, kind "drive" the drive amplitude. Returns the
    size of the step actually taken (A or Vpp) and the response H(f) of XI's DC level per unit step.
    """
    period = 1.0 / FREQUENCY
    start = round(DYN_START_S / period) * period
    end = start + round(DYN_RECORD_S / period) * period
    drive = DRIVE_PER_VPP * amplitude
    parameters = {"ibias": current, "idrive": drive, "fdrive": FREQUENCY, "tfast": RN_FAST_S,
                  "tstep": start, "istep": 0.0, "idstep": 0.0, "tstop": end}
    if kind == "current":
        parameters["istep"] = -DYN_STEP * current
    else:
        parameters["idstep"] = DYN_STEP * drive
    deck = workdir / f"amp_loop_{label}.sp"
    write_deck(deck, template, header, netlist, parameters)
    wave = workdir / "amp_loop_rn.txt"
    wave.unlink(missing_ok=True)
    run_ngspice(deck, workdir)
    time, xi, xo, iout = read_columns(wave, ["time", "v(xi)", "v(xo)", "i(vsense)"])
    wave.rename(workdir / f"amp_loop_{label}.txt")

    before = rn_point(time, xi, xo, iout, start, drive)
    after = rn_point(time, xi, xo, iout, end, drive * (1 + (DYN_STEP if kind == "drive" else 0.0)))
    size = after[2] - before[2] if kind == "current" else after[1] - before[1]
    if abs(size) < 0.2 * DYN_STEP * abs(current if kind == "current" else amplitude):
        raise LoopError(f"{label}: the {kind} step took only {size:.3g}")
    centre, mean = cycle_mean(time, xi, start - 0.5e-6, end - period)
    return size, step_response(centre, mean, start, size)[1]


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
    # The pair sees VDET - VSET. VSET's DC level is the replica's, but above its filter corner it may follow dg.
    difference = vdet - vset + vset[0]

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

    middle = DET_LEVELS[len(DET_LEVELS) // 2]
    responses = []
    for start, size in ((steps[1], middle * DET_STEP), (steps[2], -middle * DET_STEP)):
        centre, mean = cycle_mean(time, difference, start - 0.5e-6, start + DET_STEP_S - period)
        final = float(np.mean(sample(time, difference, window_grid(start + DET_STEP_S, DET_WINDOW_CYCLES))))
        late = float(np.mean(sample(time, difference, window_grid(start + DET_STEP_S - DET_WINDOW_CYCLES * period,
                                                             DET_WINDOW_CYCLES))))
        if abs(final - late) > 0.1 * abs(size) * abs(outputs[-1] - outputs[0]) / (swings[-1] - swings[0]):
            raise LoopError("the detector's step response has not settled by the end of its window")
        responses.append(step_response(centre, mean, start, size))
    centre, mean = cycle_mean(time, difference, steps[3] - 0.5e-6, stop - period)
    level_response = step_response(centre, mean, steps[3], DET_DC_STEP_V)[1]
    return swings, outputs, responses, level_response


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
        frequency, real, imag = read_ac(workdir / f"amp_loop_reg_ac_{index}")
        points.append((float(match[3]), float(match[2]), frequency, real + 1j * imag))
    if len(points) < 3:
        raise LoopError(f"the regulator run gave {len(points)} small-signal points")
    points.sort(key=lambda point: point[0])
    return shift, iout, points


def read_ac(path):
    """Frequency and complex gain from wrdata of one complex vector."""
    header, data = read_wrdata(path)
    if [word.lower() for word in header[:2]] != ["frequency", "gain"] or data.shape[1] != 3:
        raise LoopError(f"{path.name}: expected frequency and a complex gain, got {' '.join(header)!r}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name}: holds no usable sweep")
    return data[:, 0], data[:, 1], data[:, 2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rn-deck", default="benches/amp_loop_rn.sp")
    parser.add_argument("--det-deck", default="benches/amp_loop_det.sp")
    parser.add_argument("--reg-deck", default="benches/amp_loop_reg.sp")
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
        swings, outputs, responses, level_response = detector_run(workdir, header, netlist, args.det_deck,
                                                                  args.xi_level)
        rn = NegativeResistance(forced_runs(workdir, header, netlist, args.rn_deck))

        def xi_level_paths(esr, current, amplitude):
            paths = []
            for kind in ("current", "drive"):
                size, response = xi_level_response(workdir, header, netlist, args.rn_deck, current, amplitude,
                                                   kind, f"{kind}_esr{esr:g}")
                paths.append(response)
            return paths

        figures = compose(rn, swings, outputs, responses, reg_points, level_response, xi_level_paths)
    except (LoopError, OSError) as error:
        print(f"amp_loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


def compose(rn, swings, outputs, responses, reg_points, level_response=None, xi_level_paths=None):
    """Figures of both crystals at both ESRs; the margins are the worst of every case.

    level_response(f) is VDET per volt of XI's DC level. xi_level_paths(esr, I0, A0) gives the responses
    of XI's DC level per ampere of core current and per Vpp of swing at that operating point. Without
    them the loop is the envelope path alone.
    """
    reg_currents = np.array([point[0] for point in reg_points])
    reg_vdet = np.array([point[1] for point in reg_points])
    if np.any(np.diff(reg_vdet) <= 0):
        raise LoopError("the core current does not rise with VDET")

    def current_at(vdet):
        return float(np.exp(np.interp(vdet, reg_vdet, np.log(reg_currents), left=np.nan, right=np.nan)))

    frequency = np.logspace(1, 7, 1201)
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
        responses_at = [np.interp(frequency, point[2], point[3].real)
                        + 1j * np.interp(frequency, point[2], point[3].imag) for point in reg_points]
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
        for direction, (static, response) in zip(("up", "down"), responses):
            detector = response(frequency)
            for crystal, inductance in CRYSTALS.items():
                pole = amplitude * abs(dr_da) / (2 * inductance)
                envelope = plant_gain * pole / (s + pole)
                # VDET sees the swing through the detector and XI's DC level through the coupling
                gain = -regulator * (detector * envelope + level * (per_current + per_swing * envelope))
                margin, crossover = phase_margin(frequency, gain, f"{crystal} crystal, ESR {esr:g} Ohm, step {direction}")
                margins[crystal].append(margin)
                figures.append((f"fc_{crystal}_{tag}_{direction}_khz", crossover * 1e-3))
                figures.append((f"pm_{crystal}_{tag}_{direction}_deg", margin))
    figures.append(("pm_scaled_deg", min(margins["scaled"])))
    figures.append(("pm_real_deg", min(margins["real"])))
    return figures


if __name__ == "__main__":
    sys.exit(main())
