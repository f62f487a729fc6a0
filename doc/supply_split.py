#!/usr/bin/env python3
"""Supply current of the macro block by block, from the osc bench's circuit with sense sources."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MACRO = "aarxo"
SENSED_PORTS = ("VDD", "IREF")
SUPPLY_PORT = "vdd"
REFERENCE_PORT = "iref"
KCL_TOLERANCE_UA = 0.01
LABELS = {
    "fvf_mirror": "fvf_mirror, core current included",
    "squarer": "squarer with its clock buffer",
    "load_bank": "bank plates' pull-ups, both pins",
}


class SplitError(Exception):
    pass


@dataclass(frozen=True)
class Sense:
    source: str
    port: str
    instance: str
    cell: str


# Netlist text

def logical_lines(text):
    """Lines with continuations joined onto the last line that is not a comment."""
    lines = []
    last = None
    for line in text.splitlines():
        if line.startswith("+"):
            if last is None:
                raise SplitError(f"continuation with nothing to continue: {line!r}")
            lines[last] += " " + line[1:].strip()
            continue
        lines.append(line)
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(lines) - 1
    return lines


def words_of(line):
    """Words of an element line, less any inline comment."""
    return re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].split()


def instance_parts(words):
    """Nodes and cell of a subcircuit instance line."""
    plain = []
    for word in words[1:]:
        if word.lower() == "params:" or "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise SplitError(f"instance {words[0]} names no nodes and cell")
    return plain[:-1], plain[-1].lower()


def macro_body(text, name=MACRO):
    """Ports and body lines of the macro's subcircuit."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if len(words_of(line)) > 1 and words_of(line)[0].lower() == ".subckt" and words_of(line)[1].lower() == name]
    if len(starts) != 1:
        raise SplitError(f"expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    ports = words_of(lines[start])[2:]
    if any("=" in port or port.lower() == "params:" for port in ports):
        raise SplitError(f".subckt {name} takes parameters, which the sense deck does not pass")
    for end in range(start + 1, len(lines)):
        words = words_of(lines[end])
        if words and words[0].lower() in (".subckt", ".include", ".lib"):
            raise SplitError(f"{words[0]} inside .subckt {name}")
        if words and words[0].lower() == ".ends":
            return ports, lines[start + 1:end]
    raise SplitError(f".subckt {name} has no .ends")


# Sense sources

def instrument(ports, body, sensed=SENSED_PORTS):
    """The body with a 0 V source between each sensed port and every instance on it."""
    spelled = {port.lower(): port for port in ports}
    wanted = [port.lower() for port in sensed]
    if missing := [port for port in wanted if port not in spelled]:
        raise SplitError(f"the macro has no port {', '.join(missing)}")
    used = {word.lower() for line in body for word in words_of(line)}

    lines, senses = [], []
    for line in body:
        words = words_of(line)
        if not words or words[0].startswith("*") or words[0].startswith("."):
            lines.append(line)
            continue
        if words[0][0].lower() != "x":
            if set(wanted) & {word.lower() for word in words[1:3]}:
                raise SplitError(f"{words[0]} sits on a sensed port and is not a subcircuit instance")
            lines.append(line)
            continue

        nodes, cell = instance_parts(words)
        instance = words[0].lower()
        changed = list(words)
        for port in [port for port in wanted if port in {node.lower() for node in nodes}]:
            node = f"{port}_{instance}"
            source = f"vsense_{port}_{instance}"
            if node in used or source in used:
                raise SplitError(f"{node} or {source} is already a name in the macro")
            for index, name in enumerate(nodes):
                if name.lower() == port:
                    changed[1 + index] = node
            lines.append(f"{source} {spelled[port]} {node} 0")
            senses.append(Sense(source, port, instance, cell))
        lines.append(" ".join(changed))

    if not any(sense.port == SUPPLY_PORT for sense in senses):
        raise SplitError("no instance sits on VDD")
    return lines, senses


# Sense deck

def bench_parts(text, macro=MACRO):
    """Circuit lines, macro include and instance, transient lines and current window of the osc bench."""
    lines = logical_lines(text)
    if not lines or not lines[0].strip():
        raise SplitError("the bench has no title line")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise SplitError(f"expected one .control block in the bench, found {len(starts)}")
    circuit = lines[1:starts[0]]
    control = lines[starts[0]:]

    includes = [index for index, line in enumerate(circuit) if line.strip().lower().startswith(".include")]
    if len(includes) != 1 or not circuit[includes[0]].split()[-1].strip("'\"").endswith(f"{macro}.spice"):
        raise SplitError(f"the bench must include {macro}.spice and nothing else")
    instances = [words_of(line)[0] for line in circuit
                 if words_of(line) and words_of(line)[0][0].lower() == "x" and instance_parts(words_of(line))[1] == macro]
    if len(instances) != 1:
        raise SplitError(f"expected one instance of {macro} in the bench, found {len(instances)}")

    trans = [index for index, line in enumerate(control) if re.match(r"(?i)\s*tran\s", line)]
    if len(trans) != 1:
        raise SplitError(f"expected one tran line in the bench, found {len(trans)}")

    # what comes before the transient sets its length and window, all but the saves
    setup = [line.strip() for line in control[1:trans[0] + 1]
             if line.strip() and not re.match(r"(?i)\s*(\*|save\s|set\s+num_threads)", line)]
    windows = [match for match in (re.match(r"(?i)\s*meas\s+tran\s+idd\s+avg\s+(\S+)\s+from=(\S+)\s+to=(\S+)\s*$", line)
                                   for line in control) if match]
    if len(windows) != 1:
        raise SplitError(f"expected one 'meas tran idd avg ... from= to=' line in the bench, found {len(windows)}")
    supply, start, stop = windows[0].groups()
    return circuit, includes[0], instances[0].lower(), setup, (supply.lower(), start, stop)


def figure_names(senses):
    """Figure name and sense sources of each block, in the macro's order."""
    groups = {}
    for sense in sorted(senses, key=lambda sense: sense.port != SUPPLY_PORT):
        name = f"vdd_{sense.cell}_ua" if sense.port == SUPPLY_PORT else f"{sense.port}_pin_ua"
        groups.setdefault(name, []).append(sense)
    return groups


def sense_deck(bench_text, macro_text, bench_name="benches/osc.sp", macro_name=f"cells/{MACRO}.spice"):
    """The osc bench's circuit with an instrumented copy of the macro and a control block of its own."""
    circuit, include, instance, setup, (supply, start, stop) = bench_parts(bench_text)
    ports, body = macro_body(macro_text)
    lines, senses = instrument(ports, body)

    macro = [f"* {MACRO} from {macro_name}, a 0 V source in series with each instance on VDD and IREF",
             f".subckt {MACRO} {' '.join(ports)}", *lines, f".ends {MACRO}"]
    out = ["Aarxo supply current by block, the osc bench's circuit with sense sources in the macro",
           f"* Written by doc/supply_split.py from {bench_name} and {macro_name}",
           *circuit[:include], *macro, *circuit[include + 1:]]

    groups = figure_names(senses)
    branches = {sense.source: f"v.{instance}.{sense.source}#branch" for sense in senses}
    measure = {sense.source: f"i_{sense.port}_{sense.instance}" for sense in senses}
    out += [".control",
            "set num_threads=1",
            f"save {supply} v(vdd) v({instance}.reg) " + " ".join(branches.values()),
            *setup,
            "",
            "* Average over the osc bench's own window",
            f"meas tran supply_source avg {supply} from={start} to={stop}",
            *(f"meas tran {measure[sense.source]} avg {branches[sense.source]} from={start} to={stop}" for sense in senses),
            f"meas tran reg_end find v({instance}.reg) at={stop}",
            f"meas tran vdd_end find v(vdd) at={stop}",
            "let supply_source_ua = -1e6*supply_source",
            *(f"let {name} = 1e6*({' + '.join(measure[sense.source] for sense in group)})" for name, group in groups.items()),
            "",
            "* Currents only once the regulated latch has set",
            "if reg_end > 0.5*vdd_end",
            *(f'  echo "{name} = $&{name}"' for name in [*groups, "supply_source_ua"]),
            "else",
            '  echo "error: the regulated latch never set, so the currents are not the regulated ones"',
            "end",
            ".endc",
            "",
            ".end"]
    return "\n".join(out) + "\n"


# Runs and table

def read_figures(path):
    """Every 'name = number' line of a log, each name printed once."""
    if not path.is_file():
        raise SplitError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if not match:
            continue
        name = match[1].lower()
        if name in figures:
            raise SplitError(f"{path}: {name} is printed twice")
        try:
            figures[name] = float(match[2])
        except ValueError:
            raise SplitError(f"{path}: {name} = {match[2]} is not a number") from None
    return figures


def run_code(folder):
    """Load code of a run, from the last .param code= of the deck that ran."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SplitError(f"{deck} is missing")
    codes = re.findall(r"(?im)^\.param\s+code\s*=\s*\{?\s*([0-9.eE+-]+)\s*\}?\s*$", deck.read_text(errors="replace"))
    if not codes:
        raise SplitError(f"{deck} sets no code")
    value = float(codes[-1])
    if value != int(value) or not 0 <= value <= 63:
        raise SplitError(f"{deck}: code {codes[-1]} is not a load code")
    return int(value)


def runs_by_code(folder):
    """Run folders under a bench's folder, keyed by their load code."""
    if not folder.is_dir():
        raise SplitError(f"{folder} is missing")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        code = run_code(run)
        if code in runs:
            raise SplitError(f"{runs[code].name} and {run.name} both ran code {code}")
        runs[code] = run
    if not runs:
        raise SplitError(f"{folder} holds no runs")
    return runs


def split_of(figures, where):
    """Block currents of one sense run, checked against its own supply source."""
    if "supply_source_ua" not in figures:
        raise SplitError(f"{where} prints no supply_source_ua (the latch never set, or the run stopped)")
    blocks = {name: value for name, value in figures.items() if name.startswith("vdd_") and name.endswith("_ua")}
    if not blocks:
        raise SplitError(f"{where} prints no block currents")
    if "iref_pin_ua" not in figures:
        raise SplitError(f"{where} prints no iref_pin_ua")
    unsensed = figures["supply_source_ua"] - sum(blocks.values())
    if abs(unsensed) > KCL_TOLERANCE_UA:
        raise SplitError(f"{where}: the blocks carry {unsensed:+.3f} uA less than VDD's source, so something on VDD is not sensed")
    return blocks | {"iref_pin_ua": figures["iref_pin_ua"]}


def label(name):
    if name == "iref_pin_ua":
        return "IREF pin"
    cell = name[len("vdd_"):-len("_ua")]
    return LABELS.get(cell, cell)


def table(splits, totals, tolerance_ua):
    """Markdown table of the block currents at each code, with their sum against the osc bench."""
    codes = sorted(splits)
    if missing := [code for code in codes if code not in totals]:
        raise SplitError(f"no osc run at code {', '.join(map(str, missing))}")
    names = list(dict.fromkeys(name for code in codes for name in splits[code]))
    if uneven := [code for code in codes if set(splits[code]) != set(names)]:
        raise SplitError(f"the runs at code {', '.join(map(str, uneven))} split the current into other blocks")

    sums = {code: sum(splits[code].values()) for code in codes}
    rows = [[label(name), *(f"{splits[code][name]:.1f}" for code in codes)] for name in names]
    rows.append(["Sum", *(f"{sums[code]:.1f}" for code in codes)])
    rows.append(["osc bench, idd_ua", *(f"{totals[code]:.1f}" for code in codes)])
    rows.append(["Sum less idd_ua", *(f"{sums[code] - totals[code]:+.1f}" for code in codes)])
    lines = ["| Block | " + " | ".join(f"Code {code} (uA)" for code in codes) + " |",
             "|---|" + "---|" * len(codes),
             *("| " + " | ".join(row) + " |" for row in rows)]

    apart = [code for code in codes if abs(sums[code] - totals[code]) > tolerance_ua]
    return "\n".join(lines), apart


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the sense deck")
    deck.add_argument("--bench", default="benches/osc.sp")
    deck.add_argument("--macro", default=f"cells/{MACRO}.spice")
    deck.add_argument("--out", required=True)
    report = commands.add_parser("table", help="print the block currents of the sense runs")
    report.add_argument("--split-runs", required=True, help="the sense bench's folder of runs")
    report.add_argument("--osc-runs", required=True, help="the osc bench's folder of runs at the same conditions")
    report.add_argument("--tolerance-ua", type=float, default=5.0)
    args = parser.parse_args(argv)

    try:
        if args.command == "deck":
            bench, macro = Path(args.bench), Path(args.macro)
            for path in (bench, macro):
                if not path.is_file():
                    raise SplitError(f"{path} is missing")
            text = sense_deck(bench.read_text(), macro.read_text(), args.bench, args.macro)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            return 0

        splits = {code: split_of(read_figures(run / "run.log"), run)
                  for code, run in runs_by_code(Path(args.split_runs)).items()}
        totals = {}
        for code, run in runs_by_code(Path(args.osc_runs)).items():
            figures = read_figures(run / "run.log")
            if "idd_ua" not in figures:
                raise SplitError(f"{run} prints no idd_ua")
            totals[code] = figures["idd_ua"]
        text, apart = table(splits, totals, args.tolerance_ua)
    except SplitError as error:
        print(f"supply_split: {error}", file=sys.stderr)
        return 1

    print(text)
    if apart:
        print(f"supply_split: at code {', '.join(map(str, apart))} the blocks and the osc bench differ by more than "
              f"{args.tolerance_ua:g} uA", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
