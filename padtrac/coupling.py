"""Capacitance of the pump's X nodes in an extracted padtrac_core netlist."""

import argparse
import re
import sys

CELL = "padtrac_core"

# each source's X node, then its output, dump and test cascode gate wires
SOURCES = {
    "up": ("xpump_xp", "xpump_guo", "xpump_gud", "xpump_gut"),
    "dn": ("xpump_xn", "xpump_gdo", "xpump_gdd", "xpump_gdt"),
}
RAILS = ("vcp", "vcn")

# the output and dump gate wires of a source swing this far in opposite
# directions at each hand-over, so an imbalance of their coupling to X is
# left on OUT as this much charge a cycle per farad
SWING = {"up": 1.2, "dn": 1.0}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class CouplingError(Exception):
    pass


def spice_number(word):
    match = NUMBER.match(word)
    if not match:
        raise ValueError(word)
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def read_capacitors(path, cell=CELL):
    """Capacitance between each pair of nets of one subcircuit, parallel elements summed."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: cannot read ({error})") from None

    inside = False
    found = False
    pairs = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if head == ".ends" and inside:
            inside = False
            continue
        if not inside or head[0] != "c":
            continue
        if len(words) < 4:
            raise CouplingError(f"{path}:{number}: capacitor without two nets and a value")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise CouplingError(f"{path}:{number}: value {words[3]!r} is not a number") from None
        if value < 0:
            raise CouplingError(f"{path}:{number}: negative capacitance")
        if words[1] != words[2]:
            key = frozenset(words[1:3])
            pairs[key] = pairs.get(key, 0.0) + value
    if not found:
        raise CouplingError(f"{path}: no subcircuit {cell}")
    if inside:
        raise CouplingError(f"{path}: subcircuit {cell} has no .ends, file cut short")
    if not pairs:
        raise CouplingError(f"{path}: {cell} holds no capacitor")
    return pairs


def total(pairs, net):
    value = sum(c for key, c in pairs.items() if net in key)
    if value == 0:
        raise CouplingError(f"net {net} has no capacitance in the netlist")
    return value


def between(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def figures(pairs):
    """Name and value of each printed figure, capacitances in fF and charges in fC."""
    result = []
    charge = 0.0
    for source, (node, output, dump, test) in SOURCES.items():
        result.append((f"{source}_x_total_ff", total(pairs, node) * 1e15))
        for gate in (output, dump, test):
            total(pairs, gate)
            result.append((f"{source}_x_{gate.split('_')[-1]}_ff", between(pairs, node, gate) * 1e15))
        for rail in RAILS:
            result.append((f"{source}_x_{rail}_ff", between(pairs, node, rail) * 1e15))
        imbalance = between(pairs, node, output) - between(pairs, node, dump)
        term = abs(imbalance) * SWING[source]
        result.append((f"{source}_gate_imbalance_ff", imbalance * 1e15))
        result.append((f"{source}_coupling_charge_fc", term * 1e15))
        charge += term
    result.append(("coupling_charge_fc", charge * 1e15))
    return result


def neighbours(pairs):
    """Capacitance of each X node to every other net, in fF, largest first."""
    result = []
    for source, (node, *gates) in SOURCES.items():
        total(pairs, node)
        split = [(c, next(iter(key - {node}))) for key, c in pairs.items() if node in key]
        for value, net in sorted(split, key=lambda item: (-item[0], item[1])):
            result.append((f"{source}_x_by_{net}_ff", value * 1e15))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, capacitance only")
    parser.add_argument("--split", action="store_true", help="also print each X node's capacitance to every net")
    arguments = parser.parse_args(argv)
    try:
        pairs = read_capacitors(arguments.netlist)
        rows = figures(pairs)
        if arguments.split:
            rows += neighbours(pairs)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
