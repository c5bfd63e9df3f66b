#!/usr/bin/env python3
"""Flatten one SPICE level over the project's cells, naming an inner net or
device INSTANCE_NAME, as the extraction of a drawn block names them."""

import argparse
import sys
from pathlib import Path


class FlattenError(RuntimeError):
    pass


def joined(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise FlattenError("continuation with no line before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckts(text):
    """name -> (ports, body lines) for every .subckt in the text."""
    found, current = {}, None
    for line in joined(text):
        words = split(line)
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise FlattenError(f".subckt {words[1]} inside .subckt {current[0]}")
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if not current:
                raise FlattenError(".ends with no .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise FlattenError(f".subckt {current[0]} has no .ends")
    return found


def split(line):
    """Words of a line, a quoted parameter value with its spaces kept in one."""
    words, current, quoted = [], "", False
    for character in line:
        if character == "'":
            quoted = not quoted
        if character.isspace() and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if quoted:
        raise FlattenError(f"unclosed quote: {line}")
    if current:
        words.append(current)
    return words


def nodes_of(words):
    """Split an instance line into name, nodes, model and parameters. A
    subcircuit call's model is the last word without '=' ."""
    name = words[0]
    plain = [k for k, word in enumerate(words) if "=" not in word]
    if name[0].lower() == "x":
        last = plain[-1]
        return name, words[1:last], words[last], words[last + 1:]
    if name[0].lower() in "rc" and len(plain) >= 3:
        return name, words[1:3], None, words[3:]
    raise FlattenError(f"{name}: only subcircuit calls, resistors and capacitors are flattened")


def flatten(top, cells):
    """The .subckt of `top` with every instance of a cell in `cells` replaced
    by that cell's devices."""
    ports, body = top
    out = []
    for line in body:
        name, nodes, model, rest = nodes_of(split(line))
        if model not in cells:
            out.append(line)
            continue
        cell_ports, cell_body = cells[model]
        if len(nodes) != len(cell_ports):
            raise FlattenError(f"{name}: {len(nodes)} nodes for {len(cell_ports)} ports of {model}")
        mapping = dict(zip(cell_ports, nodes))
        for inner in cell_body:
            inner_name, inner_nodes, inner_model, inner_rest = nodes_of(split(inner))
            if inner_model in cells:
                raise FlattenError(f"{model}: nested cell {inner_model}")
            renamed = [mapping.get(node, f"{name}_{node}") if node != "0" else "0" for node in inner_nodes]
            parts = [f"{name}_{inner_name}", *renamed] + ([inner_model] if inner_model else []) + inner_rest
            out.append(" ".join(parts))
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("level", type=Path)
    parser.add_argument("cell", type=Path, nargs="+")
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args()
    try:
        level = subckts(arguments.level.read_text())
        if arguments.top not in level:
            raise FlattenError(f"{arguments.level}: no .subckt {arguments.top}")
        cells = {}
        for path in arguments.cell:
            cells.update(subckts(path.read_text()))
        ports, _ = level[arguments.top]
        lines = flatten(level[arguments.top], cells)
    except (FlattenError, OSError, IndexError) as error:
        print(f"flatten: {error}", file=sys.stderr)
        return 1
    print(f"* {arguments.top}, flattened by netlist/flatten.py from {arguments.level} and its cells")
    print(f".subckt {arguments.top} {' '.join(ports)}")
    print("\n".join(lines))
    print(f".ends {arguments.top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
