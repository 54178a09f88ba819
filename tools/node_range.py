#!/usr/bin/env python3
# ==============================================================================
# node_range.py       How far any node of an operating point lies outside the rails
# ==============================================================================

# The op and zin benches write every vector of their operating point with
# "print all > nodes.txt", one "name = value" line each. Node voltages of a
# real circuit stay within a junction drop of vss and vdd. The kit's xhigh_po
# model turns negative above some hundreds of volts across a leg, and an
# operating point with nodes of a resistor or of the well driver far outside
# the rails is a false state of the model (design review T4). This script
# reads the file from the run's folder ($SIGNOFF_DIR, or the folder given)
# and prints
#
#   node_excursion_v   the largest distance of a node voltage above vdd or
#                      below ground, 0 when every node lies within the rails
#
# with the node that sets it on a line of its own. Branch currents (#branch)
# are skipped. A missing file, a file without vdd, an unreadable line or a
# value that is not finite is an error (exit 1).

import math
import os
import re
import sys
from pathlib import Path

FILE = "nodes.txt"
SUPPLY = "vdd"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NodeError(RuntimeError):
    """The file of node voltages is missing or cannot be read."""


def read(path):
    """Node voltages by name; branch currents left out."""
    path = Path(path)
    if not path.is_file():
        raise NodeError(f"no node file {path}")
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NodeError(f"{path}:{number}: unreadable line")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise NodeError(f"{path}:{number}: unreadable number") from error
        if not math.isfinite(value):
            raise NodeError(f"{path}:{number}: {name} is not finite")
        if "#branch" in name:
            continue
        nodes[name.lower()] = value
    if SUPPLY not in nodes:
        raise NodeError(f"{path}: no node {SUPPLY}")
    return nodes


def excursion(nodes):
    """The largest distance outside [0, vdd] and the node that has it."""
    top = nodes[SUPPLY]
    worst, where = 0.0, None
    for name, value in nodes.items():
        distance = max(value - top, -value, 0.0)
        if distance > worst:
            worst, where = distance, name
    return worst, where


def measure(folder):
    """The figure of one run, as the command prints it."""
    return {"node_excursion_v": excursion(read(Path(folder) / FILE))[0]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        worst, where = excursion(read(folder / FILE))
    except NodeError as error:
        print(f"node_range: {error}", file=sys.stderr)
        return 1
    print(f"node_excursion_v = {worst:.6g}")
    print(f"node_range: farthest node {where or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
