import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from layout.merge import NetlistError, logical_lines, number

# `make wires` prints the capacitance that the macro's wiring adds between the channel's nets, for the
# estimated loads between blocks in the channel's own netlist.


def capacitances(text):
    """Port order and capacitance between each pair of nets of one flat extraction, F."""
    ports = None
    pairs = defaultdict(float)
    for line_number, line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            if ports is not None:
                raise NetlistError(f"line {line_number}: a second .subckt")
            ports = fields[2:]
        elif fields[0][0] in "cC":
            if len(fields) != 4:
                raise NetlistError(f"line {line_number}: capacitor line garbled")
            pairs[frozenset(fields[1:3])] += number(fields[3], f"line {line_number}")
    if ports is None:
        raise NetlistError("no .subckt")
    return ports, pairs


def instances(text, cell):
    """Leaf instances of one subcircuit of a hand-written netlist: name, leaf and the nets on its ports."""
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise NetlistError(f"no subcircuit {cell}")
    placed = []
    for line in body.group(0).splitlines()[1:-1]:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            placed.append((fields[0], fields[-1], fields[1:-1]))
    return placed


def wiring(macro, leaves, placed):
    """Capacitance of the macro less that of its leaves, between nets that are ports of a leaf, F.

    macro is the pairs of the macro's extraction; leaves maps each leaf to its port order and pairs;
    placed holds each leaf instance with the macro's nets on its ports."""
    inside = defaultdict(float)
    joined = set()
    for _, leaf, nets in placed:
        if leaf not in leaves:
            raise NetlistError(f"no extraction of {leaf}")
        ports, pairs = leaves[leaf]
        if len(ports) != len(nets):
            raise NetlistError(f"{leaf} has {len(ports)} ports and its instance {len(nets)} nets")
        mapping = dict(zip(ports, nets))
        joined.update(nets)
        for pair, value in pairs.items():
            if pair <= set(ports):
                inside[frozenset(mapping[port] for port in pair)] += value
    result = {}
    for pair in set(macro) | set(inside):
        if len(pair) == 2 and pair <= joined:
            result[pair] = macro.get(pair, 0.0) - inside.get(pair, 0.0)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of the macro's wiring between the channel's nets")
    parser.add_argument("macro", help="flat extraction of the macro")
    parser.add_argument("schematic", help="the macro's netlist, which places the leaves")
    parser.add_argument("leaves", nargs="+", help="flat extraction of each leaf, named after its cell")
    parser.add_argument("--cell", default="channel")
    parser.add_argument("--least", type=float, default=0.05e-15, help="smallest capacitance printed, F")
    arguments = parser.parse_args(argv)
    try:
        _, macro = capacitances(Path(arguments.macro).read_text())
        leaves = {Path(path).stem: capacitances(Path(path).read_text()) for path in arguments.leaves}
        placed = instances(Path(arguments.schematic).read_text(), arguments.cell)
        result = wiring(macro, leaves, placed)
    except (OSError, NetlistError) as error:
        print(f"wires: FAIL: {error}", file=sys.stderr)
        return 1
    for pair, value in sorted(result.items(), key=lambda item: -abs(item[1])):
        if abs(value) >= arguments.least:
            first, second = sorted(pair)
            print(f"wires: {first} {second} {value * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
