#!/usr/bin/env python3
"""Parameter file of the oscillator model (model/xo_model.sv) from block runs at one corner."""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from amp_loop import (LoopError, peak_to_peak, read_columns, read_wrdata, run_ngspice, sample, settled_rn,
                      window_grid, write_deck)

FREQUENCY = 24e6
OMEGA = 2 * math.pi * FREQUENCY

# Real crystal, 24 MHz at 10 pF load
CM = 4e-15
C0 = 2e-12
NOMINAL_HZ = 24e6
NOMINAL_LOAD = 10e-12
FS = NOMINAL_HZ / math.sqrt(1 + CM / (C0 + NOMINAL_LOAD))

# Regulator map: operating points at held detector levels. A DC sweep of this
# network steps its source and gmin at every point and took minutes.
VDET_MAP = tuple(round(0.4 + 0.05 * k, 2) for k in range(23))

# Detector: static levels of the XI swing, each held for DET_LEVEL_S
DET_LEVELS = (0.4, 0.6, 0.8, 1.0)
DET_LEVEL_S = 2.5e-6
DET_WINDOW_CYCLES = 12
DET_SETTLED_V = 0.5e-3
XI_LEVEL = 0.45

# Forced runs for the core's large-signal negative resistance, two currents at two drive levels
RN_CURRENTS = (100e-6, 400e-6)
RN_AMPLITUDES = (0.5, 0.85)
DRIVE_PER_VPP = 1.94e-3
RN_LEVEL_S = 8e-6
RN_FAST_S = 3e-6

# Start-up: the clock starts once the squarer's hysteresis (50 to 80 mVpp at XI) is passed,
# and growth starts from the crystal's thermal noise, well under a microvolt
START_VPP = 1e-6
CLK_MIN_VPP = 0.08

BIT_COUNT = 6
NODE_LINE = re.compile(r"^\s*([A-Za-z0-9_.:\[\]<>-]+)\s*=\s*(\S+)\s*$")
# Regulated state of the latch, held by sources on its output inverters as in the detector run. At
# ff_hot the operating point finds the latch in its start-up state (design review R16). RUN is held
# too: above about 0.85 V of held detector level at ff_hot the VSET side carries less than the set
# comparator's trip, RUN fell, the detector's bypasses closed, and the map dipped from 535 to 373 uA
# before it rose again, which is the restart's path and not the regulated map.
REGULATED = ["vreg reg 0 {vdd}", "vbyp bypass 0 0", "vrun run 0 {vdd}"]


# Network

def two_port_parts(y):
    """Pin admittances, bridge and transconductance of a 2x2 admittance matrix (XI, XO).

    Y1 = y11 + y12 and Y2 = y22 + y12 go from each pin to ground, Yb = -y12 bridges XI to XO and
    Gm = y21 - y12 is the current pulled out of XO per volt on XI.
    """
    return y[0, 0] + y[0, 1], y[1, 1] + y[0, 1], -y[0, 1], y[1, 0] - y[0, 1]


def network_admittance(y1, y2, yb, gm):
    """Admittance between XI and XO of the Pierce network, C0 left out."""
    return y1 * y2 / (y1 + y2 + gm) + yb


def motional_reactance(frequency, fs=FS, cm=CM):
    lm = 1 / ((2 * math.pi * fs) ** 2 * cm)
    w = 2 * math.pi * frequency
    ws = 2 * math.pi * fs
    return lm * (w - ws) * (w + ws) / w


def pulled_frequency(admittance, fs=FS, cm=CM, c0=C0, span=None):
    """Frequency where the motional arm cancels the circuit's reactance with C0.

    admittance(f) is the circuit's admittance between XI and XO without C0. The search runs from fs to
    fs (1 + 2 Cm/C0), or over span (low, high) when the admittance is only known there.
    """
    def residual(frequency):
        y = admittance(frequency) + 2j * math.pi * frequency * c0
        return motional_reactance(frequency, fs, cm) + (1 / y).imag

    low, high = span if span is not None else (fs, fs * (1 + 2 * cm / c0))
    if residual(low) >= 0 or residual(high) <= 0:
        raise LoopError(f"no pulled frequency between {low:.1f} and {high:.1f} Hz")
    for _ in range(200):
        if high - low < 1e-7:
            break
        middle = 0.5 * (low + high)
        if residual(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


class Network:
    """The model's network from a parameter table, as xo_model.sv computes it."""

    def __init__(self, params):
        self.p = params

    def parts(self, code, frequency):
        p = self.p
        w = 2 * math.pi * frequency
        c1, c2, g1, g2 = p["c1_fixed_f"], p["c2_fixed_f"], p["g1_fixed_s"], p["g2_fixed_s"] + p["go_s"]
        for bit in range(BIT_COUNT):
            if code >> bit & 1:
                c1 += p[f"c1_bit{bit}_f"]
                c2 += p[f"c2_bit{bit}_f"]
                g1 += p[f"g1_bit{bit}_s"]
                g2 += p[f"g2_bit{bit}_s"]
        gm = p["gm_s"] * cmath.exp(-1j * w * p["gm_delay_s"])
        return g1 + 1j * w * c1, g2 + 1j * w * c2, p["g12_s"] + 1j * w * p["c12_f"], gm

    def admittance(self, code, frequency):
        return network_admittance(*self.parts(code, frequency))

    def frequency(self, code, offset_ppm=0.0):
        p = self.p
        fs = p["fs_hz"] * (1 + 1e-6 * offset_ppm)
        return pulled_frequency(lambda f: self.admittance(code, f), fs, p["cm_f"], p["c0_f"])

    def effective_load(self, code, frequency=FREQUENCY):
        """-1/(w Im Z) of the network without C0."""
        return -1 / (2 * math.pi * frequency * (1 / self.admittance(code, frequency)).imag)


# Parameter file

KEYS = (["fs_hz", "cm_f", "c0_f", "rm_ohm", "c1_fixed_f", "c2_fixed_f", "g1_fixed_s", "g2_fixed_s"]
        + [f"{kind}{pin}_bit{bit}_{unit}" for kind, unit in (("c", "f"), ("g", "s"))
           for pin in (1, 2) for bit in range(BIT_COUNT)]
        + ["gm_s", "go_s", "gm_delay_s", "c12_f", "g12_s",
           "amplitude_vpp", "rneg_ohm", "lm_start_h", "start_vpp", "clk_min_vpp"])


def write_params(path, params, comments=()):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise LoopError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in comments]
    lines += [f"{key} {float(params[key])!r}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """name value table of a parameter file, with the model's own checks."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise LoopError(f"{path} line {number} is not 'name value': {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise LoopError(f"{path} line {number}: {words[1]!r} is not a number") from None
        if words[0] not in KEYS:
            raise LoopError(f"{path} line {number}: unknown parameter {words[0]}")
        if words[0] in params:
            raise LoopError(f"{path} line {number}: {words[0]} given twice")
        params[words[0]] = value
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise LoopError(f"{path} has no {', '.join(missing)}")
    return params


# Regulated point

def solve_regulated_point(map_vdet, map_current, det_swings, det_vdet, rn_points, esr):
    """XI swing, core current and detector level where the static loop meets R_n(I, A) = ESR.

    map_*: core current against the held detector level; det_*: detector level against the XI swing;
    rn_points: for each forced current, ((R_n, A, I) at the low drive, (R_n, A, I) at the high drive).
    R_n is linear in A at each current and linear in ln(I) between the currents.
    """
    # the map is flat where the regulator saturates, at its floor and at its full tail
    if np.any(np.diff(map_vdet) <= 0) or np.any(np.diff(map_current) < -0.01 * map_current[1:]) \
            or map_current[-1] < 2 * map_current[0]:
        raise LoopError("the core current does not rise with the detector level")
    if np.any(np.diff(det_swings) <= 0) or np.any(np.diff(det_vdet) >= 0):
        raise LoopError("the detector level does not fall as the XI swing grows")
    (low, high) = rn_points
    currents = [0.5 * (low[0][2] + low[1][2]), 0.5 * (high[0][2] + high[1][2])]
    if currents[1] <= currents[0]:
        raise LoopError("the forced runs' core currents are not increasing")

    def rn_at(point, amplitude):
        (r1, a1, _), (r2, a2, _) = point
        return r1 + (r2 - r1) * (amplitude - a1) / (a2 - a1)

    def residual(amplitude):
        vdet = np.interp(amplitude, det_swings, det_vdet)
        current = math.exp(np.interp(vdet, map_vdet, np.log(map_current)))
        share = (math.log(current) - math.log(currents[0])) / (math.log(currents[1]) - math.log(currents[0]))
        rn = rn_at(low, amplitude) + share * (rn_at(high, amplitude) - rn_at(low, amplitude))
        return rn - esr, current, vdet

    # swings whose detector level the map covers
    amplitudes = np.linspace(det_swings[0], det_swings[-1], 401)
    levels = np.interp(amplitudes, det_swings, det_vdet)
    amplitudes = amplitudes[(levels >= map_vdet[0]) & (levels <= map_vdet[-1])]
    if amplitudes.size < 2:
        raise LoopError("the regulator map holds none of the detector's levels")
    values = np.array([residual(a)[0] for a in amplitudes])
    crossing = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if crossing.size != 1:
        raise LoopError(f"ESR {esr:g} Ohm: the static loop has {crossing.size} operating points between "
                        f"{amplitudes[0]:.2f} and {amplitudes[-1]:.2f} Vpp")
    n = crossing[0]
    amplitude = amplitudes[n] + values[n] / (values[n] - values[n + 1]) * (amplitudes[n + 1] - amplitudes[n])
    _, current, vdet = residual(amplitude)
    return float(amplitude), float(current), float(vdet)


# Runs

def nodesets(text):
    """.nodeset lines from ngspice's 'print all' of an operating point, node voltages only."""
    lines = []
    for line in text.splitlines():
        match = NODE_LINE.match(line)
        if not match or "#" in match[1] or match[1].startswith("@"):
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        lines.append(f".nodeset v({match[1]})={value!r}")
    if len(lines) < 10:
        raise LoopError(f"the operating point printed {len(lines)} node voltages")
    return lines


def fixed_deck(workdir, header, netlist, template, name, vdet, icopy, control, held=None):
    """A run of the fixed network. held: the latch's regulated state and .nodeset lines of an operating
    point, or None for the latch in whatever state the operating point finds."""
    deck = workdir / f"{name}.sp"
    lines = list(held) if held is not None else []
    lines += [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames"] + control + [".endc"]
    write_deck(deck, template, header, netlist, {"vdet_held": vdet, "icopy": icopy}, extra=lines)
    return run_ngspice(deck, workdir)


def regulated_nodes(workdir, header, netlist, template):
    """.nodeset lines of the fixed network's regulated operating point, found once from scratch.

    Every later operating point of the network starts from these voltages and takes a fraction of the
    time, where a start from scratch steps gmin and the sources.
    """
    (workdir / "model_nodes.txt").unlink(missing_ok=True)
    fixed_deck(workdir, header, netlist, template, "model_nodes", VDET_MAP[len(VDET_MAP) // 2], 100e-6,
               ["op", "print all > model_nodes.txt"], REGULATED)
    return REGULATED + nodesets((workdir / "model_nodes.txt").read_text())


def regulator_map(workdir, header, netlist, template, held):
    """Core current against the held detector level, banks out (they carry no DC current)."""
    text = fixed_deck(workdir, header, netlist, template, "model_map", VDET_MAP[0], 100e-6, [
        f"foreach level {' '.join(repr(level) for level in VDET_MAP)}",
        "  alter vdet dc = $level",
        "  op",
        "  let icore = i(vsense)",
        "  echo \"map $level $&icore\"",
        "end",
    ], held)
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("map ")]
    if len(rows) != len(VDET_MAP):
        raise LoopError(f"the regulator map printed {len(rows)} of {len(VDET_MAP)} points")
    return np.array([float(row[0]) for row in rows]), np.array([float(row[1]) for row in rows])


def detector_levels(workdir, header, netlist, template):
    """Static detector level at each XI swing of DET_LEVELS, and with no swing."""
    period = 1 / FREQUENCY
    level_cycles = round(DET_LEVEL_S / period)
    pairs = []
    ends = []
    t = 0.0
    for amplitude in DET_LEVELS:
        pairs.append((t + (1e-12 if t > 0 else 0.0), amplitude))
        t += level_cycles * period
        pairs.append((t, amplitude))
        ends.append(t)
    table = ", ".join(f"{time!r}, {amplitude!r}" for time, amplitude in pairs)
    source = (f"bxi xi 0 v = {XI_LEVEL!r} + 0.5 * pwl(time, {table})"
              f" * sin({2 * math.pi * FREQUENCY!r}*time)")
    deck = workdir / "model_det.sp"
    write_deck(deck, template, header, netlist, {"tstop": t}, extra=[source])
    wave = workdir / "amp_loop_det.txt"
    wave.unlink(missing_ok=True)
    run_ngspice(deck, workdir)
    time, xi, vdet, _ = read_columns(wave, ["time", "v(xi)", "v(vdet)", "v(vset)"])

    swings = []
    outputs = []
    for amplitude, end in zip(DET_LEVELS, ends):
        grid = window_grid(end, DET_WINDOW_CYCLES)
        now = float(np.mean(sample(time, vdet, grid)))
        before = float(np.mean(sample(time, vdet, grid - DET_WINDOW_CYCLES * period)))
        if abs(now - before) > DET_SETTLED_V:
            raise LoopError(f"detector at {amplitude:g} Vpp: not settled, VDET {before:.4f} then {now:.4f} V")
        swings.append(peak_to_peak(grid, sample(time, xi, grid)))
        outputs.append(now)
    return np.array(swings), np.array(outputs), float(vdet[0])


def forced_points(workdir, header, netlist, template):
    points = []
    period = 1 / FREQUENCY
    end = round(RN_LEVEL_S / period) * period
    for index, current in enumerate(RN_CURRENTS):
        levels = []
        for level, amplitude in enumerate(RN_AMPLITUDES):
            drive = DRIVE_PER_VPP * amplitude
            deck = workdir / f"model_rn{index}_{level}.sp"
            write_deck(deck, template, header, netlist,
                       {"ibias": current, "idrive": drive, "fdrive": FREQUENCY, "tfast": RN_FAST_S,
                        "tstep": 2 * end, "istep": 0.0, "idstep": 0.0, "tstop": end})
            wave = workdir / "amp_loop_rn.txt"
            wave.unlink(missing_ok=True)
            run_ngspice(deck, workdir)
            time, xi, xo, iout = read_columns(wave, ["time", "v(xi)", "v(xo)", "i(vsense)"])
            label = f"forced run at {current * 1e6:g} uA and {amplitude:g} Vpp"
            levels.append(settled_rn(time, xi, xo, iout, end, drive, label))
        points.append(tuple(levels))
    return points


def read_complex_rows(path, names):
    """Rows of complex values from wrdata of complex vectors, each a real and an imaginary column under its name."""
    header, data = read_wrdata(path)
    expected = ["frequency"]
    for name in names:
        expected += [name, name]
    words = [word.lower() for word in header]
    if words != expected or data.shape[1] != 1 + 2 * len(names):
        raise LoopError(f"{path.name}: header is {' '.join(header)!r}, expected {' '.join(expected)!r}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name}: holds NaN or infinite values")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names))]


def two_port_run(workdir, header, netlist, template, name, vdet, icopy, held=None):
    """Admittance matrices at 24 MHz of the fixed network and of the core alone, and the pins' DC levels.

    At the regulated point the latch is held in its regulated state; the start-up point takes whatever
    state the operating point finds, as the negative resistance bench does.
    """
    text = fixed_deck(workdir, header, netlist, template, name, vdet, icopy, ["op"] + [
        "let xi_dc = v(xi)",
        "let xo_dc = v(xo)",
        "let icore = i(vsense)",
        "echo \"dc_point $&xi_dc $&xo_dc $&icore\"",
        "alter ixi ac = 1",
        "alter icxi ac = 1",
        "ac lin 1 24e6 24e6",
        "let z11 = v(xi)", "let z21 = v(xo)", "let k11 = v(xic)", "let k21 = v(xoc)",
        f"wrdata {name}_xi.txt z11 z21 k11 k21",
        "alter ixi ac = 0",
        "alter icxi ac = 0",
        "alter ixo ac = 1",
        "alter icxo ac = 1",
        "ac lin 1 24e6 24e6",
        "let z12 = v(xi)", "let z22 = v(xo)", "let k12 = v(xic)", "let k22 = v(xoc)",
        f"wrdata {name}_xo.txt z12 z22 k12 k22",
    ], held)
    levels = [line.split()[1:] for line in text.splitlines() if line.startswith("dc_point ")]
    if len(levels) != 1:
        raise LoopError(f"{name}: no DC point printed")
    xi_dc, xo_dc, icore = (float(word) for word in levels[0])
    _, (z11, z21, k11, k21) = read_complex_rows(workdir / f"{name}_xi.txt", ["z11", "z21", "k11", "k21"])
    _, (z12, z22, k12, k22) = read_complex_rows(workdir / f"{name}_xo.txt", ["z12", "z22", "k12", "k22"])
    network = np.linalg.inv(np.array([[z11[0], z12[0]], [z21[0], z22[0]]]))
    core = np.linalg.inv(np.array([[k11[0], k12[0]], [k21[0], k22[0]]]))
    return network, core, xi_dc, xo_dc, icore


def bank_admittances(workdir, header, netlist, template, name, pin_level):
    """Bank admittance at 24 MHz at code 0, then the admittance each bit adds."""
    deck = workdir / f"{name}.sp"
    write_deck(deck, template, header, netlist, {"pin_level": pin_level})
    text = run_ngspice(deck, workdir)
    return bank_rows(text, name)


def bank_rows(text, name="bank run"):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "bank":
            try:
                rows[int(words[1])] = complex(float(words[2]), float(words[3]))
            except ValueError:
                raise LoopError(f"{name}: unreadable row {line.strip()!r}") from None
    if sorted(rows) != list(range(BIT_COUNT + 1)):
        raise LoopError(f"{name}: printed cases {sorted(rows)}, expected 0 to {BIT_COUNT}")
    return rows[0], np.array([rows[bit + 1] - rows[0] for bit in range(BIT_COUNT)])


def corner_params(workdir, header, netlist, decks, esr):
    """Every key of the parameter file, and the regulated point for the log."""
    held = regulated_nodes(workdir, header, netlist, decks["fixed"])
    map_vdet, map_current = regulator_map(workdir, header, netlist, decks["fixed"], held)
    swings, outputs, vdet_idle = detector_levels(workdir, header, netlist, decks["det"])
    rn_points = forced_points(workdir, header, netlist, decks["rn"])
    amplitude, current, vdet = solve_regulated_point(map_vdet, map_current, swings, outputs, rn_points, esr)

    network, core, xi_dc, xo_dc, icore = two_port_run(workdir, header, netlist, decks["fixed"], "model_fixed",
                                                      vdet, current, held)
    y1, y2, yb, gm = two_port_parts(network)
    core_y1, core_y2, core_yb, core_gm = two_port_parts(core)
    bank_xi, bits_xi = bank_admittances(workdir, header, netlist, decks["bank"], "model_bank_xi", xi_dc)
    bank_xo, bits_xo = bank_admittances(workdir, header, netlist, decks["bank"], "model_bank_xo", xo_dc)

    lm = 1 / ((2 * math.pi * FS) ** 2 * CM)
    params = {"fs_hz": FS, "cm_f": CM, "c0_f": C0, "rm_ohm": esr}
    y1 += bank_xi
    y2 += bank_xo
    go = core_y2.real
    params.update({"c1_fixed_f": y1.imag / OMEGA, "c2_fixed_f": y2.imag / OMEGA,
                   "g1_fixed_s": y1.real, "g2_fixed_s": y2.real - go})
    for bit in range(BIT_COUNT):
        params[f"c1_bit{bit}_f"] = bits_xi[bit].imag / OMEGA
        params[f"c2_bit{bit}_f"] = bits_xo[bit].imag / OMEGA
        params[f"g1_bit{bit}_s"] = bits_xi[bit].real
        params[f"g2_bit{bit}_s"] = bits_xo[bit].real
    params.update({"gm_s": abs(gm), "go_s": go, "gm_delay_s": -cmath.phase(gm) / OMEGA,
                   "c12_f": yb.imag / OMEGA, "g12_s": yb.real, "amplitude_vpp": amplitude})

    # Start-up: the fixed network with no swing, at the code whose load is nearest 10 pF
    start, _, _, _, istart = two_port_run(workdir, header, netlist, decks["fixed"], "model_start",
                                          vdet_idle, current)
    s1, s2, sb, sgm = two_port_parts(start)
    startup = dict(params)
    startup.update({"c1_fixed_f": (s1 + bank_xi).imag / OMEGA, "c2_fixed_f": (s2 + bank_xo).imag / OMEGA,
                    "g1_fixed_s": (s1 + bank_xi).real, "g2_fixed_s": (s2 + bank_xo).real, "go_s": 0.0,
                    "gm_s": abs(sgm), "gm_delay_s": -cmath.phase(sgm) / OMEGA,
                    "c12_f": sb.imag / OMEGA, "g12_s": sb.real})
    model = Network(startup)
    code = min(range(64), key=lambda c: abs(model.effective_load(c) - NOMINAL_LOAD))
    rneg = -(1 / (model.admittance(code, FREQUENCY) + 1j * OMEGA * C0)).real
    params.update({"rneg_ohm": rneg, "lm_start_h": lm, "start_vpp": START_VPP, "clk_min_vpp": CLK_MIN_VPP})

    point = {"amplitude_vpp": amplitude, "icore_ua": icore * 1e6, "icore_map_ua": current * 1e6,
             "vdet_v": vdet, "xi_dc_v": xi_dc, "xo_dc_v": xo_dc, "istart_ua": istart * 1e6,
             "start_code": code, "rneg_ohm": rneg, "core_gm_ms": abs(core_gm) * 1e3}
    return params, point


def signoff_paths():
    workdir = os.environ.get("SIGNOFF_DIR")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    if not workdir or not Path(workdir).is_dir():
        raise LoopError("SIGNOFF_DIR is not set to a folder")
    if not netlist or not Path(netlist).is_file():
        raise LoopError("SIGNOFF_NETLIST is not set to a file")
    if not header or not Path(header).is_file():
        raise LoopError("SIGNOFF_HEADER is not set to a file")
    return Path(workdir), Path(header).resolve(), Path(netlist).resolve()


def corner_esr(value=None):
    text = value if value is not None else os.environ.get("SIGNOFF_ESR")
    if text is None:
        raise LoopError("no crystal ESR: give --esr or set SIGNOFF_ESR")
    try:
        esr = float(text)
    except ValueError:
        raise LoopError(f"crystal ESR {text!r} is not a number") from None
    if not esr > 0:
        raise LoopError(f"crystal ESR {esr:g} Ohm is not positive")
    return esr


def add_deck_arguments(parser):
    parser.add_argument("--fixed-deck", default="benches/model_fixed.sp")
    parser.add_argument("--bank-deck", default="benches/model_bank.sp")
    parser.add_argument("--det-deck", default="benches/amp_loop_det.sp")
    parser.add_argument("--rn-deck", default="benches/amp_loop_rn.sp")
    parser.add_argument("--esr", help="crystal ESR in Ohm (default: the corner's SIGNOFF_ESR)")


def decks_of(args):
    return {"fixed": args.fixed_deck, "bank": args.bank_deck, "det": args.det_deck, "rn": args.rn_deck}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="xo_model.params", help="parameter file, relative to SIGNOFF_DIR")
    add_deck_arguments(parser)
    args = parser.parse_args(argv)
    try:
        workdir, header, netlist = signoff_paths()
        esr = corner_esr(args.esr)
        params, point = corner_params(workdir, header, netlist, decks_of(args), esr)
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
        out = workdir / args.out
        write_params(out, params, [f"Aarxo model parameters at {corner}, written by benches/model_params.py",
                                   "regulated point: " + ", ".join(f"{k} {v:.6g}" for k, v in point.items())])
    except (LoopError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print(f"model_params: wrote {out}")
    for key, value in point.items():
        print(f"model_params: {key} {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
