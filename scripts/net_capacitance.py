#!/usr/bin/env python3
"""Extracted capacitance between named nets of a flat netlist, the pieces of each net summed.

Magic names the pieces of a net extracted with resistance NET__something, so every node is
counted under the part of its name before the first double underscore.
"""

import argparse
import re
import sys
from collections import defaultdict

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value_of(text):
    """A SPICE number, plain or with a scale suffix, in farads."""
    match = re.fullmatch(r"([-+0-9.e]+?)([fpnum]?)f?", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"unreadable capacitor value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def net_of(node):
    return node.split("__")[0].lower()


def coupling(lines):
    """Capacitance in farads between each pair of nets, keyed by the sorted pair."""
    table = defaultdict(float)
    for line in lines:
        match = CAPACITOR.match(line)
        if not match:
            continue
        first, second = net_of(match.group(1)), net_of(match.group(2))
        if first != second:
            table[tuple(sorted((first, second)))] += value_of(match.group(3))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--rows", default="p,n", help="nets of the table's rows")
    parser.add_argument("--columns", default="out,vdd,vss", help="nets of its columns")
    arguments = parser.parse_args(argv)

    with open(arguments.netlist) as handle:
        table = coupling(handle)
    if not table:
        raise SystemExit(f"{arguments.netlist}: no capacitor between two nets")

    rows = arguments.rows.lower().split(",")
    columns = arguments.columns.lower().split(",")
    print("net " + " ".join(f"{column}_fF" for column in columns) + " total_fF")
    for row in rows:
        if not any(row in pair for pair in table):
            raise SystemExit(f"{arguments.netlist}: no capacitor on net {row}")
        values = [table.get(tuple(sorted((row, column))), 0.0) * 1e15 for column in columns]
        total = sum(value for pair, value in table.items() if row in pair) * 1e15
        print(f"{row} " + " ".join(f"{value:.2f}" for value in values) + f" {total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
