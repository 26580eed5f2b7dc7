#!/usr/bin/env python3
"""Largest load on OUT at 45 degrees of phase margin, from the output of the loop bench's load sweep."""

import argparse
import math
import re
import sys
from pathlib import Path

MARGIN_DEG = 45.0

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
LOAD = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)f?$", re.IGNORECASE)
FIGURE = re.compile(r"^loop (\S+) cload=(\S+): pm_deg=(\S+), crossover_mhz=(\S+)$")

# signoff sim's verdicts on the rows and its last line, and the exit line that make adds
OTHER_LINES = ("row pm, ", "row pm_cload, ", "Not a sign-off.", "exit ")


class BadSweep(Exception):
    """A sweep that gives no load, with the reason as a plain sentence."""


def farads(text):
    match = LOAD.match(text)
    if not match:
        raise BadSweep(f"'{text}' is not a capacitance such as 47p.")
    value = float(match[1]) * SUFFIXES.get(match[2].lower(), 1.0)
    if not value > 0:
        raise BadSweep(f"'{text}' is not a positive capacitance.")
    return value


def read_sweep(path, loads):
    """The corner and the phase margin at each load of one corner's output, every load once."""
    if not path.is_file():
        raise BadSweep(f"{path} is missing.")
    corners, margins = set(), {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if not line or line.startswith(OTHER_LINES):
            continue
        match = FIGURE.match(line)
        if not match:
            raise BadSweep(f"{path} has a line that is not a figure of the loop bench: '{line}'.")
        corner, load, margin = match[1], match[2], match[3]
        try:
            margin = float(margin)
        except ValueError:
            raise BadSweep(f"{path} gives the margin '{margin}' at {load}, which is not a number.") from None
        if not math.isfinite(margin):
            raise BadSweep(f"{path} gives the margin '{margin}' at {load}.")
        if load in margins:
            raise BadSweep(f"{path} gives {load} twice.")
        corners.add(corner)
        margins[load] = margin

    if len(corners) != 1:
        raise BadSweep(f"{path} holds {len(corners)} corners, and each file must hold one.")
    missing = [load for load in loads if load not in margins]
    if missing:
        raise BadSweep(f"{path} has no figure at {', '.join(missing)}.")
    extra = [load for load in margins if load not in loads]
    if extra:
        raise BadSweep(f"{path} has figures at {', '.join(extra)}, outside the sweep.")
    return corners.pop(), [margins[load] for load in loads]


def load_at_margin(loads, margins, wanted=MARGIN_DEG):
    """The load where the margin first falls to the wanted one, interpolated on log load.

    The margin must hold at the smallest load and fall below at the largest. Where it falls and
    rises again, the first fall counts, since a larger load is no longer safe.
    """
    order = sorted(range(len(loads)), key=lambda index: loads[index])
    loads = [loads[index] for index in order]
    margins = [margins[index] for index in order]
    if len(set(loads)) != len(loads):
        raise BadSweep("The sweep names one load twice.")
    if margins[0] < wanted:
        raise BadSweep(f"The margin is {margins[0]:.4g} deg at the smallest load, already below {wanted:g} deg.")
    for index in range(len(loads) - 1):
        high, low = margins[index], margins[index + 1]
        if high >= wanted > low:
            share = (high - wanted) / (high - low)
            log_load = math.log(loads[index]) + share * (math.log(loads[index + 1]) - math.log(loads[index]))
            return math.exp(log_load)
    raise BadSweep(f"The margin is still {margins[-1]:.4g} deg at the largest load, so the sweep must go further.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loads", required=True, help="the swept loads, with commas between them, as given to --at")
    parser.add_argument("outputs", nargs="+", type=Path, help="what signoff sim printed, one file a corner")
    arguments = parser.parse_args(argv)

    try:
        names = arguments.loads.split(",")
        values = [farads(name) for name in names]
        rows = []
        for path in arguments.outputs:
            corner, margins = read_sweep(path, names)
            if corner in [row[0] for row in rows]:
                raise BadSweep(f"{path} repeats the corner {corner}.")
            rows.append((corner, load_at_margin(values, margins)))
    except BadSweep as reason:
        print(f"largest_load.py: {reason}", file=sys.stderr)
        return 1

    print(f"corner  largest load at {MARGIN_DEG:g} deg (pF)")
    for corner, load in rows:
        print(f"{corner:<7} {load * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
