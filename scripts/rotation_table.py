#!/usr/bin/env python3

import argparse
import re
import sys

# A quadrature pair is unchanged by IP -> QP -> IN -> QN -> IP, with every
# body, coupling and bank node following its own device or tank side.
CYCLES = [
    ("IP", "QP", "IN", "QN"),
    ("BNIP", "BNQP", "BNIN", "BNQN"),
    ("BPIP", "BPQP", "BPIN", "BPQN"),
    ("KNIP", "KNQP", "KNIN", "KNQN"),
    ("KPIP", "KPQP", "KPIN", "KPQN"),
    ("TAILI", "TAILQ"),
]
for bit in range(3):
    CYCLES.append((f"XBANKI_A{bit}", f"XBANKQ_A{bit}", f"XBANKI_B{bit}", f"XBANKQ_B{bit}"))
    CYCLES.append((f"XBANKI_CODEB{bit}", f"XBANKQ_CODEB{bit}"))
FIXED = ["0", "VDD", "VSS", "VTUNE", "VBN", "VBP", "VMID", "EN", "CODE0", "CODE1", "CODE2"]

FLOATING_OHM = 1e12              # a resistor to ground this large marks a floating net
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class TableError(Exception):
    pass


def rotation():
    """The quadrature rotation as a map of upper-case net names."""
    mapping = {net: net for net in FIXED}
    for cycle in CYCLES:
        for index, net in enumerate(cycle):
            mapping[net] = cycle[(index + 1) % len(cycle)]
    return mapping


def core(net):
    """'I' or 'Q' for a net of one core, None for a shared net."""
    for cycle in CYCLES:
        if net in cycle:
            return "I" if cycle.index(net) % 2 == 0 else "Q"
    return None


# READING

def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(text)
    scale = 1.0
    if match.group(2):
        unit = match.group(2).lower()
        if unit[0] not in SUFFIXES or unit.startswith("meg"):
            raise ValueError(text)
        scale = SUFFIXES[unit[0]]
    return float(match.group(1)) * scale


def logical_lines(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    lines = []
    for number, line in enumerate(raw, start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_table(path):
    """Capacitance in farads between each pair of nets, floating nets folded in."""
    branches = {}
    floating = set()
    for number, line in logical_lines(path):
        fields = line.split()
        if not fields or fields[0][0] not in "CcRr":
            continue
        if len(fields) != 4:
            raise TableError(f"{path}:{number}: expected name, two nets and a value")
        try:
            farads = value(fields[3])
        except ValueError:
            raise TableError(f"{path}:{number}: not a value: {fields[3]}")
        first, second = fields[1].upper(), fields[2].upper()
        if fields[0][0] in "Rr":
            if second == "0" and farads >= FLOATING_OHM:
                floating.add(first)
                continue
            raise TableError(f"{path}:{number}: resistor in a capacitance table")
        if first == second or farads < 0:
            raise TableError(f"{path}:{number}: capacitor on one net or below zero")
        pair = tuple(sorted((first, second)))
        branches[pair] = branches.get(pair, 0.0) + farads
    if not branches:
        raise TableError(f"{path}: no capacitors")
    return fold(branches, floating)


def fold(branches, floating):
    """Remove each floating net by its star-to-mesh equivalent."""
    for net in sorted(floating):
        arms = {}
        for pair in [pair for pair in branches if net in pair]:
            other = pair[0] if pair[1] == net else pair[1]
            arms[other] = branches.pop(pair)
        total = sum(arms.values())
        if total <= 0:
            continue
        others = sorted(arms)
        for index, first in enumerate(others):
            for second in others[index + 1:]:
                pair = (first, second)
                branches[pair] = branches.get(pair, 0.0) + arms[first] * arms[second] / total
    return branches


# FIGURES

def orbits(table, mapping):
    """Each rotation orbit of net pairs with its values, largest spread first."""
    for pair in table:
        for net in pair:
            if net not in mapping:
                raise TableError(f"net {net} is not in the rotation")
    seen = set()
    result = []
    for pair in sorted(table):
        if pair in seen:
            continue
        members = []
        current = pair
        while current not in members:
            members.append(current)
            current = tuple(sorted(mapping[net] for net in current))
        seen.update(members)
        values = [table.get(member, 0.0) for member in members]
        result.append((max(values) - min(values), list(zip(members, values))))
    result.sort(key=lambda item: -item[0])
    return result


def cross_terms(table):
    """Pairs that join an I-core net to a Q-core net, largest first."""
    terms = [(farads, pair) for pair, farads in table.items()
             if {core(pair[0]), core(pair[1])} == {"I", "Q"}]
    terms.sort(key=lambda item: -item[0])
    return terms


def report(path, count):
    table = read_table(path)
    spreads = orbits(table, rotation())
    cross = cross_terms(table)
    lines = ["rotation differences (fF): spread, then each pair of the orbit"]
    for spread, members in spreads[:count]:
        listed = "  ".join(f"{a}-{b} {farads * 1e15:.3f}" for (a, b), farads in members)
        lines.append(f"{spread * 1e15:8.3f}  {listed}")
    lines.append("I core to Q core (fF)")
    for farads, (a, b) in cross[:count]:
        lines.append(f"{farads * 1e15:8.3f}  {a}-{b}")
    spread, members = spreads[0]
    widest = max(members, key=lambda item: item[1])[0]
    lines.append(f"largest_difference_ff {spread * 1e15:.3f} {widest[0]}-{widest[1]}")
    if cross:
        lines.append(f"largest_cross_ff {cross[0][0] * 1e15:.3f} {cross[0][1][0]}-{cross[0][1][1]}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="Capacitance table of the extracted qvco under the quadrature rotation")
    parser.add_argument("netlist")
    parser.add_argument("--count", type=int, default=12, help="rows printed in each list")
    arguments = parser.parse_args(argv[1:])
    try:
        print("\n".join(report(arguments.netlist, arguments.count)))
    except TableError as error:
        print(f"rotation_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
