#!/usr/bin/env python3
"""Merge the fingers of each drawn transistor in an extracted netlist into one
multi-finger device, as the schematic writes it, keeping every capacitor."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet\w*")


class MergeError(RuntimeError):
    pass


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def number(text):
    try:
        return float(text)
    except ValueError as error:
        raise MergeError(f"not a number: {text}") from error


def finger(line):
    """(name, drain, gate, source, body, model, parameters) of a transistor
    line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0].lower() != "x" or not TRANSISTOR.fullmatch(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise MergeError(f"{words[0]}: parameter without a value: {word}")
        parameters[key.lower()] = number(value)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise MergeError(f"{words[0]}: no {key}")
    if set(parameters) - {"w", "l", "ad", "as", "pd", "ps"}:
        raise MergeError(f"{words[0]}: parameters other than w, l and the junctions")
    return words[0], *words[1:6], parameters


def merge(lines):
    """The subcircuit's lines with parallel fingers merged. Fingers are parallel
    when they share model, gate, body, width, length and the pair of channel
    nets in either order; each net keeps the junction area drawn on it."""
    groups = OrderedDict()
    out = []
    for line in lines:
        device = finger(line)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, body, model, parameters = device
        key = (model, gate, body, frozenset((drain, source)), parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + parameters[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + parameters[perimeter]
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, body, _, width, length = item
        group = groups[item]
        drain, source, count = group["drain"], group["source"], group["count"]
        # a finger shorted from drain to source keeps half its junctions on each side
        share = 0.5 if drain == source else 1.0
        merged.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={width * count:.6g} "
                      f"l={length:.6g} nf={count} ad={share * group['area'][drain]:.6g} "
                      f"as={share * group['area'][source]:.6g} pd={share * group['perimeter'][drain]:.6g} "
                      f"ps={share * group['perimeter'][source]:.6g}")
    return merged


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    arguments = parser.parse_args()
    try:
        lines = joined(arguments.netlist.read_text())
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{arguments.netlist}: no .subckt")
        merged = merge(lines)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if finger(line))
    after = sum(1 for line in merged if len(line.split()) > 5 and TRANSISTOR.fullmatch(line.split()[5]))
    print(f"* fingers merged by netlist/merge_fingers.py from {arguments.netlist}: {before} transistors in, "
          f"{after} out")
    print("\n".join(merged))
    return 0


if __name__ == "__main__":
    sys.exit(main())
