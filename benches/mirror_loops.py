#!/usr/bin/env python3
"""Phase margin of the mirror's local loops, by Tian's probe at each loop's gate net."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT_FET = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|no such vector", re.IGNORECASE)
NGSPICE_TIMEOUT_S = 900


class LoopError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def strip_inline_comment(line):
    return re.split(r"\s[$;]", line, maxsplit=1)[0]


def device_tokens(line):
    """Tokens of an element line, with 'name = value' pairs joined."""
    body = re.sub(r"\s*=\s*", "=", strip_inline_comment(line).strip())
    return body.split()


def gate_index(tokens):
    """Position of the gate node in an element line, or None for anything else."""
    head = tokens[0].lower()
    if head.startswith("m") and len(tokens) >= 6:
        return 2
    if head.startswith("x"):
        names = [t for t in tokens[1:] if "=" not in t]
        if len(names) >= 5 and KIT_FET.match(names[-1]):
            return 2
    return None


def find_cell(lines, cell):
    """Indices of the .subckt line of CELL and its matching .ends."""
    start = None
    depth = 0
    for index, line in enumerate(lines):
        words = line.strip().lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            if start is None and depth == 0 and len(words) > 1 and words[1] == cell.lower():
                start = index
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
            if depth < 0:
                raise LoopError("netlist has an .ends without its .subckt")
            if start is not None and depth == 0:
                return start, index
    if start is None:
        raise LoopError(f"subcircuit {cell} is not in the netlist")
    raise LoopError(f"subcircuit {cell} has no .ends")


def resolve_net(net, cell_nodes):
    """Name of a loop net in the cell's lines.

    An extracted netlist is flat: a net x1/n of the schematic's hierarchy is x1_n there.
    A name found in neither form is returned as given, and fails as a net with no gate.
    """
    name = net.lower()
    flat = name.replace("/", "_")
    if name not in cell_nodes and flat in cell_nodes:
        return flat
    return name


def insert_probes(netlist_text, cell, nets):
    """Copy of the netlist with each net's gates moved to a break node and a probe inserted.

    Probe k is a voltage source from NET to tian_brk<k> (the gates' side) and a current
    source into NET. Their AC values are the parameters tian_v<k> and tian_i<k>.
    """
    lines = logical_lines(netlist_text)
    start, end = find_cell(lines, cell)

    cell_nodes = {port.lower() for port in device_tokens(lines[start])[2:]}
    for line in lines[start + 1:end]:
        tokens = device_tokens(line)
        if tokens and tokens[0][0].lower() in "mxrcvilegfhdq":
            cell_nodes.update(token.lower() for token in tokens[1:] if "=" not in token)

    names = [resolve_net(net, cell_nodes) for net in nets]
    if len(set(names)) != len(names):
        raise LoopError("two of the nets are the same net")
    moved = {name: 0 for name in names}
    break_node = {name: f"tian_brk{k}" for k, name in enumerate(names)}
    for node in break_node.values():
        if node in cell_nodes:
            raise LoopError(f"subcircuit {cell} already has a net named {node}")

    depth = 0
    for index in range(start + 1, end):
        words = lines[index].strip().lower().split()
        if words and words[0] == ".subckt":
            depth += 1
        elif words and words[0] == ".ends":
            depth -= 1
        if depth or not words or words[0][0] in "*.+":
            continue
        tokens = device_tokens(lines[index])
        position = gate_index(tokens)
        if position is None:
            continue
        gate = tokens[position].lower()
        if gate in moved:
            tokens[position] = break_node[gate]
            moved[gate] += 1
            lines[index] = " ".join(tokens)
            continue

        # An RC extraction splits a net into NET__k pieces behind resistors, and
        # one break node can't stand for all of them.
        for name in moved:
            if gate.startswith(name + "__"):
                raise LoopError(f"net {name} is split into resistive pieces ({gate} drives "
                                "a gate): extract the cell with capacitance only")

    for net, count in moved.items():
        if count == 0:
            raise LoopError(f"net {net} drives no MOSFET gate in subcircuit {cell}")

    probes = []
    for k, name in enumerate(names):
        probes.append(f"vtian{k} tian_brk{k} {name} dc 0 ac {{tian_v{k}}}")
        probes.append(f"itian{k} 0 {name} dc 0 ac {{tian_i{k}}}")
    lines[start + 1:start + 1] = probes
    return "\n".join(lines) + "\n", moved


def bench_body(deck_text, iin):
    """Bench deck without its title, includes and .end, with iin set to the given value."""
    lines = logical_lines(deck_text)[1:]
    body = []
    found = False
    for line in lines:
        words = line.strip().lower().split()
        if words and words[0] in (".include", ".inc", ".lib", ".end"):
            continue
        if words and words[0] == ".control":
            raise LoopError("the bench deck must not have a .control section")
        if words and words[0] == ".param":
            line, hits = re.subn(r"(\biin\s*=\s*)(\{[^}]*\}|'[^']*'|\S+)",
                                 lambda match: match.group(1) + repr(float(iin)), line,
                                 flags=re.IGNORECASE)
            found = found or hits > 0
        body.append(line)
    if not found:
        raise LoopError("the bench deck has no .param iin to set")
    return body


def write_deck(path, header, netlist_file, body, nets, sweep, prefix):
    fstart, fstop, points = sweep
    out = ["* mirror loop gain, Tian's probe", f".include {header}", f".include {netlist_file}"]
    out += [f".param tian_v{k}=0 tian_i{k}=0" for k in range(len(nets))]
    out += body
    out += [".control", "set num_threads=1", "set filetype=ascii", "save all"]

    # one probe source active per run
    for k in range(len(nets)):
        for kind in ("v", "i"):
            out += [f"alterparam tian_{kind}{k}=1", "reset",
                    f"ac dec {points} {fstart:g} {fstop:g}",
                    f"write {prefix}tian_{k}_{kind}.raw",
                    f"alterparam tian_{kind}{k}=0"]
    out += [".endc", ".end"]
    path.write_text("\n".join(out) + "\n")


def read_raw(path):
    """Names and complex values of an ASCII ngspice raw file of one AC plot."""
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines
                         if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + n].split()[1].lower() for n in range(count)]
        values_at = lines.index("Values:") + 1
        fields = " ".join(lines[values_at:]).split()
        numbers = [field for position, field in enumerate(fields)
                   if position % (count + 1) != 0]
        data = np.array([complex(*map(float, field.split(","))) for field in numbers])
        data = data.reshape(points, count).T
    except (StopIteration, ValueError, IndexError) as error:
        raise LoopError(f"can't read {path.name}: {error}") from None
    if points < 2 or not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name} holds no usable sweep")
    return names, data


def probe_vectors(path, k):
    names, data = read_raw(path)

    def pick(pattern, what):
        hits = [n for n, name in enumerate(names) if re.search(pattern, name)]
        if len(hits) != 1:
            raise LoopError(f"{path.name}: found {len(hits)} vectors for the {what} of probe {k}")
        return data[hits[0]]

    frequency = data[0].real
    node = pick(rf"^v\((.*\.)?tian_brk{k}\)$", "break node")
    current = pick(rf"^i\((.*\.)?v(.*\.)?vtian{k}\)$|vtian{k}#branch", "current")
    return frequency, node, current


def tian_loop_gain(voltage_run, current_run):
    """Loop gain T (closed loop 1/(1+T)) from the two probe runs.

    We follow M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, vol. 17 no. 1, 2001, the section on the
    loop-based two-port algorithm. The two runs give the full admittance matrix of the cut,
    with x the driven net and y the gates, and T = (Y12 + Y21) / (Y11 + Y22). It is the same
    whichever way round the probe sits, and it keeps the reverse transmission through the gates.
    """
    frequency, vy1, ivs1 = voltage_run
    frequency_i, vy2, ivs2 = current_run
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i):
        raise LoopError("the two probe runs have different sweeps")

    # x is NET and y the break node. The source's current flows from y to x inside it.
    vx1, vx2 = vy1 - 1.0, vy2
    ix1, iy1 = ivs1, -ivs1
    ix2, iy2 = ivs2 + 1.0, -ivs2
    det = vx1 * vy2 - vx2 * vy1
    if np.any(np.abs(det) < 1e-30):
        raise LoopError("the probe sees no signal across the break")
    y11 = (ix1 * vy2 - ix2 * vy1) / det
    y12 = (ix2 * vx1 - ix1 * vx2) / det
    y21 = (iy1 * vy2 - iy2 * vy1) / det
    y22 = (iy2 * vx1 - iy1 * vx2) / det
    return frequency, (y12 + y21) / (y11 + y22)


def margins(frequency, gain, label):
    """Unity-gain frequency, phase margin and gain margin (None if the phase never reaches -180)."""
    magnitude = np.abs(gain)
    if magnitude.max() < 1.0:
        raise LoopError(f"{label}: loop gain peaks at {magnitude.max():.3g}, never 1. "
                        "A loop that should be there has no gain")
    if magnitude[0] > 1.0 and gain[0].real < 0:
        raise LoopError(f"{label}: positive feedback with gain {magnitude[0]:.3g} at "
                        f"{frequency[0]:.3g} Hz")
    if magnitude[-1] >= 1.0:
        raise LoopError(f"{label}: loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)

    # highest unity-gain crossing
    above = np.nonzero(magnitude >= 1.0)[0][-1]
    share = (0.0 - log_m[above]) / (log_m[above + 1] - log_m[above])
    unity_f = 10 ** (log_f[above] + share * (log_f[above + 1] - log_f[above]))
    phase_margin = 180.0 + phase[above] + share * (phase[above + 1] - phase[above])

    gain_margin = None
    below = np.nonzero((phase[:-1] > -180.0) & (phase[1:] <= -180.0))[0]
    if below.size:
        n = below[0]
        share = (-180.0 - phase[n]) / (phase[n + 1] - phase[n])
        gain_margin = -20.0 * (log_m[n] + share * (log_m[n + 1] - log_m[n]))
    return unity_f, phase_margin, gain_margin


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
    log.write_text(result.stdout + result.stderr)
    output = (result.stdout + result.stderr).splitlines()
    errors = [line for line in output if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise LoopError(f"ngspice failed on {deck.name}: {detail} (see {log.name})")


def figure_name(net):
    return re.sub(r"[^a-z0-9_]", "_", net.lower())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, help="bench deck around the cell")
    parser.add_argument("--cell", required=True, help="subcircuit that holds the loops")
    parser.add_argument("--net", action="append", required=True, help="gate net of one loop")
    parser.add_argument("--iin", action="append", required=True, type=float,
                        help="value of the bench's iin parameter")
    parser.add_argument("--fstart", type=float, default=1e3)
    parser.add_argument("--fstop", type=float, default=1e10)
    parser.add_argument("--points", type=int, default=20, help="points per decade")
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
        if len({net.lower() for net in args.net}) != len(args.net):
            raise LoopError("a net is listed twice")
        deck_text = Path(args.deck).read_text()

        modified, _ = insert_probes(Path(netlist).read_text(), args.cell, args.net)
        netlist_copy = workdir / "mirror_loops_netlist.spice"
        netlist_copy.write_text(modified)

        figures = []
        sweep = (args.fstart, args.fstop, args.points)
        for index, iin in enumerate(args.iin):
            deck = workdir / f"mirror_loops_iin{index}.sp"
            prefix = f"iin{index}_"
            write_deck(deck, Path(header).resolve(), netlist_copy.resolve(),
                       bench_body(deck_text, iin), args.net, sweep, prefix)
            for stale in workdir.glob(f"{prefix}tian_*.raw"):
                stale.unlink()
            run_ngspice(deck, workdir)

            for k, net in enumerate(args.net):
                label = f"{net} at iin={iin:g}"
                frequency, gain = tian_loop_gain(
                    probe_vectors(workdir / f"{prefix}tian_{k}_v.raw", k),
                    probe_vectors(workdir / f"{prefix}tian_{k}_i.raw", k))
                unity_f, phase_margin, gain_margin = margins(frequency, gain, label)
                figures.append((net, index, unity_f, phase_margin, gain_margin))
    except (LoopError, OSError) as error:
        print(f"mirror_loops: {error}", file=sys.stderr)
        return 1

    for net, index, unity_f, phase_margin, gain_margin in figures:
        name = f"{figure_name(net)}_{index}"
        print(f"pm_{name} = {phase_margin:.2f}")
        print(f"fu_{name}_mhz = {unity_f / 1e6:.4g}")
        if gain_margin is not None:
            print(f"gm_{name}_db = {gain_margin:.2f}")
    print(f"pm_min_deg = {min(f[3] for f in figures):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
