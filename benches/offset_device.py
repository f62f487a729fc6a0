#!/usr/bin/env python3
"""Copy of a cell with one transistor made stronger by a DC source in series with its gate.

The copy goes under build/ together with a configuration that includes
signoff/aarxo.toml and takes the copy in place of the cell's schematic, so that
any bench can be run on it with `signoff sim`.
"""

import argparse
import re
import sys
from pathlib import Path

CONFIG = """# {cell} with {device} {millivolts:g} mV stronger, written by benches/offset_device.py
include = "signoff/aarxo.toml"

[[cell]]
name = "{cell}"
netlist = "{netlist}"
"""


class OffsetError(Exception):
    pass


def polarity(model):
    """+1 for an NMOS model, -1 for a PMOS one: the sign of a gate shift that strengthens it."""
    name = model.lower()
    if "pfet" in name:
        return -1
    if "nfet" in name:
        return 1
    raise OffsetError(f"{model} is neither an nfet nor a pfet")


def offset(text, cell, device, stronger):
    """The cell's text with `device` stronger by `stronger` volts of gate drive."""
    start = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", text)
    if not start:
        raise OffsetError(f"no .subckt {cell}")
    end = re.search(rf"(?im)^\.ends\b", text[start.end():])
    if not end:
        raise OffsetError(f".subckt {cell} has no .ends")
    body_start, body_end = start.end(), start.end() + end.start()
    lines = text[body_start:body_end].split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise OffsetError(f"{device} appears {len(found)} times in {cell}, not once")
    index = found[0]
    fields = lines[index].split()
    if len(fields) < 6 or "=" in "".join(fields[1:6]):
        raise OffsetError(f"{device}: expected drain, gate, source, body and model, got {lines[index]!r}")
    gate, model = fields[2], fields[5]
    shifted = f"{device}_gate"
    volts = polarity(model) * stronger
    fields[2] = shifted
    lines[index] = " ".join(fields)
    lines.insert(index + 1, f"v{device}_offset {shifted} {gate} dc {volts:.6g}")
    return text[:body_start] + "\n".join(lines) + text[body_end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="amp_regulator")
    parser.add_argument("--device", required=True, help="instance name inside the cell, e.g. xpc")
    parser.add_argument("--stronger-mv", type=float, required=True, help="gate drive added, in mV")
    parser.add_argument("--out", required=True, help="folder under build/ for the copy and its configuration")
    parser.add_argument("--source", help="netlist to copy, cells/CELL.spice by default")
    args = parser.parse_args(argv)

    source = Path(args.source or Path("cells") / f"{args.cell}.spice")
    try:
        text = source.read_text()
        changed = offset(text, args.cell, args.device, args.stronger_mv * 1e-3)
    except (OSError, OffsetError) as error:
        print(f"offset_device: {error}", file=sys.stderr)
        return 1
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{args.cell}.spice"
    netlist.write_text(changed)
    config = folder / "aarxo.toml"
    config.write_text(CONFIG.format(cell=args.cell, device=args.device, millivolts=args.stronger_mv,
                                    netlist=netlist.as_posix()))
    print(f"wrote {netlist} and {config}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
