# ----------------------------------------------------------------------------
# node_capacitance.py    Extracted capacitance summed per node
# ----------------------------------------------------------------------------
"""Sums the plain C lines of an extracted netlist per node.

Run from the project's root:
python3 layout/node_capacitance.py NETLIST [NODE ...]

For each node named (every node if none is), prints its capacitance to each
other net in fF, largest first, and the node's total. Device instances are
not read: only C lines between two nets count.
"""

import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(Exception):
    """A netlist that cannot be read or summed."""


def parse_value(text):
    """A SPICE number with its scale suffix, in base units."""
    match = _VALUE.match(text)
    if not match:
        raise NetlistError(f"not a value: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_capacitors(path):
    """(node, node, farads) of every C line; fails on a garbled one or on none."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error
    text = re.sub(r"\n\+", " ", text)
    capacitors = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) != 4:
            raise NetlistError(f"{path}, line {number}: a C line needs name, two nodes and a value")
        value = parse_value(words[3])
        if value < 0:
            raise NetlistError(f"{path}, line {number}: negative capacitance")
        capacitors.append((words[1], words[2], value))
    if not capacitors:
        raise NetlistError(f"{path}: no C lines")
    return capacitors


def node_table(capacitors):
    """{node: {other net: farads}}, each C line counted at both its nodes."""
    table = {}
    for first, second, value in capacitors:
        if first == second:
            continue
        for node, other in ((first, second), (second, first)):
            row = table.setdefault(node, {})
            row[other] = row.get(other, 0.0) + value
    return table


def report(table, nodes):
    lines = []
    for node in nodes:
        if node not in table:
            raise NetlistError(f"no C line on node {node}")
        row = table[node]
        lines.append(node)
        for other, value in sorted(row.items(), key=lambda item: -item[1]):
            lines.append(f"  {other:<24} {value * 1e15:9.2f} fF")
        lines.append(f"  {'total':<24} {sum(row.values()) * 1e15:9.2f} fF")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: node_capacitance.py NETLIST [NODE ...]", file=sys.stderr)
        return 2
    try:
        table = node_table(read_capacitors(argv[0]))
        print(report(table, argv[1:] or sorted(table)))
    except NetlistError as error:
        print(f"node_capacitance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
