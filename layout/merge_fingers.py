#!/usr/bin/env python3
"""Join the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every finger as a transistor of its own. Fingers with the same
model, length, finger width, gate, bulk and pair of source and drain nets
become one device with nf fingers, their total width and their summed
junction areas, as the schematic draws them. Every other line is kept.
"""

import argparse
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
SUMMED = ("ad", "as", "pd", "ps")


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def merge(lines):
    groups = {}
    order = []
    kept = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            kept.append(("line", line.rstrip("\n")))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = {key.lower(): value for key, value in PARAMETER.findall(rest)}
        if "w" not in parameters or "l" not in parameters:
            raise ValueError(f"{name}: no w or l")
        if "m" in parameters or parameters.get("nf", "1") != "1":
            raise ValueError(f"{name}: already multiplied")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, number(parameters["w"]), number(parameters["l"]))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            kept.append(("device", key))
        group = groups[key]
        group["count"] += 1
        swapped = drain != group["drain"]
        for item in SUMMED:
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[item] if swapped else item
            group["sums"][target] += number(parameters.get(item, "0"))

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        model, gate, bulk, _, width, length = item
        group = groups[item]
        sums = group["sums"]
        out.append(f'{group["name"]} {group["drain"]} {gate} {group["source"]} {bulk} {model} '
                   f'w={width * group["count"]:.6g} l={length:.6g} nf={group["count"]} '
                   f'ad={sums["ad"]:.6g} as={sums["as"]:.6g} pd={sums["pd"]:.6g} ps={sums["ps"]:.6g}')
    if not order:
        raise ValueError("no transistor found")
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        merged = merge(handle.readlines())
    with open(args.output, "w") as handle:
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
