"""Wiring capacitance to ground on the RF nodes of the extracted clapp_core.

Usage: node_capacitance.py [EXTRACTED] [--max FF] [--ground NET,NET]

Reads the extracted netlist of clapp_core (signoff extract, Magic's capacitance written
as Cw lines, build/extracted/clapp_core.spice by default) and prints, for each RF node,
the sum of the wiring capacitors between it and ground:

    wire_NODE_ff = number       to ground (vss, the tied substrate)
    coupled_NODE_ff = number    to every other net (C1's plate, x, rest, vcc, ...)

Device capacitance (cap_cmim, cap_rfcmim, junctions) is in the X lines and is not counted.
signoff extract names the nets after the schematic's through its LVS match, so xp and xn
keep their names; unmatched metal is named by place (net_2_35_n18_7), and a lost name
shows here as a missing node.

With --max, x, the bases and the coil ends must each carry at most FF of wiring to ground
(exit 1). A missing file, node or subcircuit, an unparsed line, a repeated element name or
a node with no wiring to ground stops the script (exit 2).
"""
import argparse
import sys

CELL = "clapp_core"
# node, kept under --max
NODES = [
    ("xp", True), ("xn", True),
    ("bp", True), ("bn", True),
    ("cp", True), ("cn", True),
    ("emp", False), ("emn", False),
]
# vss carries the substrate where the cell has a tap; signoff names an untapped one
GROUND = "vss,untied_substrate,0,gnd"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class Unreadable(Exception):
    pass


def farads(text):
    """A SPICE value: 2.68e-14, 26.8f, 26.8fF."""
    word = text.lower()
    if word.endswith("f") and len(word) > 1 and word[-2] in SCALE:
        word = word[:-1]
    scale = 1.0
    if word and word[-1] in SCALE:
        scale, word = SCALE[word[-1]], word[:-1]
    try:
        value = float(word) * scale
    except ValueError:
        raise Unreadable(f"cannot read the value '{text}'") from None
    if value != value or value < 0 or value == float("inf"):
        raise Unreadable(f"cannot read the value '{text}'")
    return value


def logical_lines(text):
    """Lines with their '+' continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise Unreadable(f"line {number}: continuation with nothing before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def read(text, cell=CELL):
    """Nodes of the cell, and its wiring capacitors as (a, b, farads)."""
    nodes, capacitors, names = set(), [], set()
    inside, seen_cell = False, False
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise Unreadable(f"line {number}: .subckt without a name")
            inside = words[1] == cell
            seen_cell |= inside
            if inside:
                nodes.update(words[2:])
            continue
        if first == ".ends":
            inside = False
            continue
        if first in (".end", ".global"):
            continue
        if not words[0][0].isalpha() or len(words) < 3:
            raise Unreadable(f"line {number}: cannot parse '{line.strip()[:80]}'")
        if not inside:
            continue
        name = words[0].lower()
        if name in names:
            raise Unreadable(f"line {number}: {words[0]} appears twice")
        names.add(name)
        if name[0] == "c":
            if len(words) < 4:
                raise Unreadable(f"line {number}: capacitor without a value '{line.strip()[:80]}'")
            try:
                capacitors.append((words[1], words[2], farads(words[3])))
            except Unreadable as error:
                raise Unreadable(f"line {number}: {error}") from None
            nodes.update(words[1:3])
        else:
            # X, R, M: nodes up to the first parameter; a subcircuit's last word is its model
            pins = [word for word in words[1:] if "=" not in word]
            nodes.update(pins[:-1] if name[0] in "xrm" else pins)
    if not seen_cell:
        raise Unreadable(f"no subcircuit {cell}")
    return nodes, capacitors


def node_capacitance(nodes, capacitors, ground):
    """Per RF node: (to ground, to other nets) in fF."""
    if not any(a in ground or b in ground for a, b, _ in capacitors):
        raise Unreadable(f"no wiring capacitor to ground ({', '.join(sorted(ground))})")
    figures = {}
    for node, _ in NODES:
        if node not in nodes:
            raise Unreadable(f"node {node} is missing")
        to_ground = to_other = 0.0
        for a, b, value in capacitors:
            if node not in (a, b) or a == b:
                continue
            other = b if a == node else a
            if other in ground:
                to_ground += value
            else:
                to_other += value
        if to_ground == 0:
            raise Unreadable(f"node {node} has no wiring capacitor to ground")
        figures[node] = (to_ground * 1e15, to_other * 1e15)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", nargs="?", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--max", type=float, help="largest wiring to ground on x, base and coil end, fF")
    parser.add_argument("--ground", default=GROUND, help=f"ground nets, with commas (default {GROUND})")
    options = parser.parse_args(argv)
    try:
        with open(options.extracted) as handle:
            text = handle.read()
    except OSError as error:
        print(f"node_capacitance: {error}", file=sys.stderr)
        return 2
    try:
        nodes, capacitors = read(text)
        figures = node_capacitance(nodes, capacitors, set(options.ground.split(",")))
    except Unreadable as error:
        print(f"node_capacitance: {options.extracted}: {error}", file=sys.stderr)
        return 2
    for node, _ in NODES:
        print(f"wire_{node}_ff = {figures[node][0]:.3f}")
    for node, _ in NODES:
        print(f"coupled_{node}_ff = {figures[node][1]:.3f}")
    if options.max is None:
        return 0
    over = [node for node, kept in NODES if kept and figures[node][0] > options.max]
    for node in over:
        print(f"node_capacitance: {node} carries {figures[node][0]:.3f} fF to ground, above {options.max:g} fF")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
