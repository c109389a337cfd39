#!/usr/bin/env python3
"""Copy cells out of the ASAP7 SPICE library for ngspice, as capacitance-only views.

The kit names its BSIM-CMG devices M..., which ngspice reserves for its own MOSFET
models; the OSDI model needs N... and takes no W (nfin sets the width), so every device
line is renamed and its W dropped on the way.

The library's cells carry their extracted wiring: resistors of 0.03 to 170 ohm between
nodes that have no capacitance of their own. They are far below the devices' own
resistance, but they make every edge stiff, and Newton stalls on them. Each cell is
therefore flattened, the nodes that a resistor joins are merged, and the capacitors are
kept, which is the capacitance-only view that the project uses for its own layouts.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subckts(text):
    found = {}
    name = None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            name, ports, body = fields[1], [port.lower() for port in fields[2:]], []
        elif fields[0].lower().startswith(".ends"):
            if name is not None:
                found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(fields)
    return found


class Nodes:
    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if b in self.ports and a in self.ports:
            raise ValueError(f"ports {a} and {b} are joined by wiring")
        if b in self.ports or (a not in self.ports and b < a):
            a, b = b, a
        self.parent[b] = a


def flatten(cell, library):
    ports, body = library[cell]
    devices, capacitors, resistors = [], [], []
    for index, fields in enumerate(body):
        kind = fields[0][0].lower()
        if kind == "m":
            params = [field for field in fields[6:] if not field.lower().startswith("w=")]
            devices.append(("N" + fields[0], [node.lower() for node in fields[1:5]], fields[5], params))
        elif kind == "c":
            capacitors.append((fields[1].lower(), fields[2].lower(), fields[3]))
        elif kind == "r":
            resistors.append((fields[1].lower(), fields[2].lower()))
        elif kind == "x":
            inner_ports, inner_body = library[fields[-1]]
            outer = [node.lower() for node in fields[1:-1]]
            if len(outer) != len(inner_ports):
                raise ValueError(f"{cell}: {fields[0]} has {len(outer)} nodes for {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, outer))

            def local(node, prefix=f"w{index}_"):
                node = node.lower()
                return mapping.get(node, prefix + node)

            for inner in inner_body:
                inner_kind = inner[0][0].lower()
                if inner_kind == "c":
                    capacitors.append((local(inner[1]), local(inner[2]), inner[3]))
                elif inner_kind == "r":
                    resistors.append((local(inner[1]), local(inner[2])))
                else:
                    raise ValueError(f"{fields[-1]}: unexpected element {inner[0]}")
        else:
            raise ValueError(f"{cell}: unexpected element {fields[0]}")

    nodes = Nodes(ports)
    for a, b in resistors:
        nodes.join(a, b)

    lines = [f".subckt {cell} {' '.join(ports)}"]
    for name, terminals, model, params in devices:
        mapped = " ".join(nodes.find(node) for node in terminals)
        lines.append(f"{name} {mapped} {model} {' '.join(params)}")
    totals = defaultdict(float)
    for a, b, value in capacitors:
        a, b = sorted((nodes.find(a), nodes.find(b)))
        if a != b:
            totals[(a, b)] += parse_value(value)
    for count, ((a, b), value) in enumerate(sorted(totals.items()), 1):
        lines.append(f"c{count} {a} {b} {value:.6e}")
    lines.append(f".ends {cell}")
    return lines


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"value {text}")
    scale = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}[match.group(2).lower()]
    return float(match.group(1)) * scale


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("library", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()

    library = subckts(args.library.read_text())
    missing = sorted(set(args.cells) - set(library))
    if missing:
        sys.exit(f"kitcells: not in {args.library}: {' '.join(missing)}")

    out = [f"* generated by tools/kitcells.py from {args.library.name}: devices renamed M -> N, "
           "W dropped, wiring resistance merged, capacitance kept"]
    for cell in sorted(set(args.cells)):
        out += flatten(cell, library) + [""]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
