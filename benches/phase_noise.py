#!/usr/bin/env python3
"""Leeson-form phase-noise estimate from the phase_noise deck's .noise and .ac points."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# Real crystal of the bench, 24 MHz at 10 pF of load
CRYSTAL_CM_F = 4e-15
CRYSTAL_C0_F = 2e-12
LOAD_F = 10e-12
NOMINAL_HZ = 24e6

# The amplitude row holds XI at 0.5 Vpp or more, so the estimate takes its
# carrier at 0.5 Vpp, which bounds it from above.
AMPLITUDE_VPP = 0.5
OFFSET_HZ = 10e3

FIELDS = ("current_ua", "xi_ohm", "ctot_pf", "en_nv", "in_pa", "xn_nv", "esr_ohm")
POINT = re.compile(r"^noise_point\s+(.*)$")


class PhaseNoiseError(Exception):
    pass


def series_frequency(cm=CRYSTAL_CM_F, c0=CRYSTAL_C0_F, load=LOAD_F, nominal=NOMINAL_HZ):
    return nominal / math.sqrt(1 + cm / (c0 + load))


def motional_inductance(cm=CRYSTAL_CM_F, fs=None):
    fs = series_frequency() if fs is None else fs
    return 1.0 / ((2 * math.pi * fs) ** 2 * cm)


def read_points(text):
    """The deck's noise_point lines as dicts in SI units, sorted by current."""
    points = []
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        words = match[1].split()
        if len(words) != 2 * len(FIELDS) or tuple(words[0::2]) != FIELDS:
            raise PhaseNoiseError(f"can't read the point line {line.strip()!r}")
        values = {}
        for name, word in zip(words[0::2], words[1::2]):
            try:
                value = float(word)
            except ValueError:
                raise PhaseNoiseError(f"{name} is {word!r}, not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise PhaseNoiseError(f"{name} = {word} can't be right")
            values[name] = value
        points.append({"current": values["current_ua"] * 1e-6, "xi_per_amp": values["xi_ohm"],
                       "capacitance": values["ctot_pf"] * 1e-12, "series_noise": values["en_nv"] * 1e-9,
                       "current_noise": values["in_pa"] * 1e-12, "xi_noise": values["xn_nv"] * 1e-9,
                       "esr": values["esr_ohm"]})
    if len(points) < 3:
        raise PhaseNoiseError(f"the run printed {len(points)} noise points, at least 3 are needed")
    points.sort(key=lambda point: point["current"])
    currents = [point["current"] for point in points]
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise PhaseNoiseError("two noise points have the same core current")
    return points


def pulled_frequency(capacitance, cm=CRYSTAL_CM_F, fs=None):
    """Oscillation frequency of the crystal against a circuit of CAPACITANCE, C0 included."""
    fs = series_frequency() if fs is None else fs
    return fs * math.sqrt(1 + cm / capacitance)


def pushing(points, cm=CRYSTAL_CM_F, fs=None):
    """df/dI in Hz per A at each point, central differences inside, one-sided at the ends."""
    frequencies = [pulled_frequency(point["capacitance"], cm, fs) for point in points]
    currents = [point["current"] for point in points]
    slopes = []
    for index in range(len(points)):
        low = max(index - 1, 0)
        high = min(index + 1, len(points) - 1)
        slopes.append((frequencies[high] - frequencies[low]) / (currents[high] - currents[low]))
    return slopes


def leeson(point, slope, amplitude_vpp=AMPLITUDE_VPP, offset=OFFSET_HZ, cm=CRYSTAL_CM_F, fs=None):
    """Single-sideband phase noise at OFFSET as (total, resonator, floor, pushed), each a power ratio per Hz.

    The resonator part is F k T / (2 Ps) (f0 / (2 QL fm))^2, with F k T = en^2 / (4 Rm) from the noise en
    in series with the motional arm, Ps = Rm Im^2 / 2 the carrier's power in the ESR, and QL = w0 Lm / (2 Rm),
    since in regulation the core's negative resistance equals the ESR and loads the arm as much again.
    Leeson's floor is taken where the squarer sees it, as the noise on XI against XI's peak. The pushed part
    is the core current's noise at the offset, turned into frequency noise through df/dI.
    """
    fs = series_frequency() if fs is None else fs
    inductance = motional_inductance(cm, fs)
    esr = point["esr"]
    carrier = pulled_frequency(point["capacitance"], cm, fs)
    peak = 0.5 * amplitude_vpp
    motional_current = peak / point["xi_per_amp"]
    power = 0.5 * esr * motional_current ** 2
    noise_power = point["series_noise"] ** 2 / (4 * esr)
    q_loaded = 2 * math.pi * carrier * inductance / (2 * esr)
    resonator = noise_power / (2 * power) * (carrier / (2 * q_loaded * offset)) ** 2
    floor = point["xi_noise"] ** 2 / peak ** 2
    pushed = 0.5 * (slope * point["current_noise"] / offset) ** 2
    return resonator + floor + pushed, resonator, floor, pushed


def dbc(ratio):
    return 10 * math.log10(ratio)


def estimate(points, amplitude_vpp=AMPLITUDE_VPP, offset=OFFSET_HZ):
    """Figures of the worst point, as (name, value) pairs."""
    slopes = pushing(points)
    results = [(leeson(point, slope, amplitude_vpp, offset), point, slope) for point, slope in zip(points, slopes)]
    (total, resonator, floor, pushed), point, slope = max(results, key=lambda result: result[0][0])
    fs = series_frequency()
    carrier = pulled_frequency(point["capacitance"])
    return [
        ("l10k_dbc", dbc(total)),
        ("resonator_dbc", dbc(resonator)),
        ("floor_dbc", dbc(floor)),
        ("pushed_dbc", dbc(pushed)),
        ("worst_current_ua", point["current"] * 1e6),
        ("q_loaded", 2 * math.pi * carrier * motional_inductance(fs=fs) / (2 * point["esr"])),
        ("carrier_uw", 0.5 * point["esr"] * (0.5 * amplitude_vpp / point["xi_per_amp"]) ** 2 * 1e6),
        ("series_noise_nv", point["series_noise"] * 1e9),
        ("current_noise_pa", point["current_noise"] * 1e12),
        ("xi_noise_nv", point["xi_noise"] * 1e9),
        ("pushing_hz_per_ua", slope * 1e-6),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default="run.log", help="the deck's output, in SIGNOFF_DIR or a path")
    parser.add_argument("--amplitude-vpp", type=float, default=AMPLITUDE_VPP)
    parser.add_argument("--offset-hz", type=float, default=OFFSET_HZ)
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.log
    try:
        if not path.is_file():
            raise PhaseNoiseError(f"{path} is missing")
        figures = estimate(read_points(path.read_text()), args.amplitude_vpp, args.offset_hz)
    except PhaseNoiseError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
