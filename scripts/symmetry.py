#!/usr/bin/env python3
"""Largest difference of extracted wiring capacitance between the P and N nets of each pair."""

import argparse
import os
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def value_of(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    number, unit = match.groups()
    unit = unit.lower()
    if not unit:
        return float(number)
    scale = SUFFIXES.get(unit[0])
    if scale is None or unit.startswith("meg") or unit[1:] not in ("", "f"):
        raise NetlistError(f"not a capacitance: {text}")
    return float(number) * scale


def cell_lines(path, cell):
    """The cell's subcircuit, with continuation lines joined."""
    if not os.path.isfile(path):
        raise NetlistError(f"no netlist at {path}")
    joined = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not joined:
                    raise NetlistError(f"{path}: continuation with nothing before it")
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    body = None
    for line in joined:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            body = []
            continue
        if body is not None:
            if fields[0].lower().startswith(".ends"):
                return body
            body.append(fields)
    raise NetlistError(f"{path}: no complete subcircuit {cell}")


def cell_capacitors(path, cell):
    """Every capacitor element of the cell as (net, net, fF), and every net that anything touches."""
    capacitors = []
    nets = set()
    for fields in cell_lines(path, cell):
        name = fields[0]
        if name[0] in "cC":
            if len(fields) < 4:
                raise NetlistError(f"{path}: capacitor line too short: {' '.join(fields)}")
            capacitors.append((fields[1].lower(), fields[2].lower(), value_of(fields[3]) * 1e15))
            nets.update(net.lower() for net in fields[1:3])
        elif name[0] in "xXmMrR":
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    return capacitors, nets


def loads_of(capacitors):
    loads = {}
    for first, second, value in capacitors:
        for net in (first, second):
            loads[net] = loads.get(net, 0.0) + value
    return loads


def net_loads(path, cell):
    """Wiring capacitance on each net, in fF: every capacitor element that touches it."""
    capacitors, nets = cell_capacitors(path, cell)
    return loads_of(capacitors), nets


def side_load(side, loads, nets, capacitors):
    """Load of the nets that the level above joins, less the capacitance between them, which
    each of their own loads counts."""
    total = 0.0
    for net in side:
        if net.lower() not in nets:
            raise NetlistError(f"net {net} is not in the netlist")
        if loads.get(net.lower(), 0.0) <= 0:
            raise NetlistError(f"net {net} carries no extracted capacitance")
        total += loads[net.lower()]
    members = {net.lower() for net in side}
    for first, second, value in capacitors:
        if first != second and first in members and second in members:
            total -= 2 * value
    if total <= 0:
        raise NetlistError(f"joined nets {'+'.join(side)} carry no capacitance but between themselves")
    return total


def compare(loads, nets, pairs, capacitors=()):
    result = {}
    worst = 0.0
    for positive, negative in pairs:
        sizes = [side_load(side, loads, nets, capacitors) for side in (positive, negative)]
        difference = 100 * abs(sizes[0] - sizes[1]) / min(sizes)
        result[(positive, negative)] = (sizes[0], sizes[1], difference)
        worst = max(worst, difference)
    return result, worst


def parse_pair(text):
    """P:N, each side one net or nets joined by + that the level above connects."""
    sides = text.split(":")
    if len(sides) != 2:
        raise NetlistError(f"not a pair: {text}")
    pair = tuple(tuple(side.split("+")) for side in sides)
    names = [name.lower() for side in pair for name in side]
    if not all(names) or len(set(names)) != len(names):
        raise NetlistError(f"not a pair: {text}")
    return pair


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("pairs", nargs="+", help="P:N net pairs; OAP+V1P:OAN+V1N compares joined nets")
    options = parser.parse_args(argv[1:])
    try:
        pairs = [parse_pair(pair) for pair in options.pairs]
        path = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise NetlistError("no netlist given and SIGNOFF_NETLIST is not set")
        capacitors, nets = cell_capacitors(path, options.cell)
        result, worst = compare(loads_of(capacitors), nets, pairs, capacitors)
    except NetlistError as error:
        print(f"symmetry failed: {error}", file=sys.stderr)
        return 1
    for (positive, negative), (first, second, difference) in result.items():
        print(f"{'+'.join(positive)} {first:.2f} fF, {'+'.join(negative)} {second:.2f} fF: {difference:.2f}%", file=sys.stderr)
        print(f"{'_'.join(positive).lower()}_{'_'.join(negative).lower()}_pct = {difference:.4g}")
    print(f"worst_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
