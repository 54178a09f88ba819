#!/usr/bin/env python3
# ==============================================================================
# wire_resistance.py  Resistance of one net between two groups of terminals
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.sparse import lil_matrix
from scipy.sparse.linalg import spsolve


class NetlistError(RuntimeError):
    """The netlist cannot be read, or the net or a terminal is not in it."""


def base(node):
    return node.split("__")[0]


def read(path, net):
    """Resistors of one net and the devices of an extracted netlist with
    wire resistance, where the pieces of a net are named NET__*."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    resistors, devices = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].upper()
        if kind == "R":
            try:
                value = float(words[3])
            except (IndexError, ValueError) as error:
                raise NetlistError(f"{path}:{number}: unreadable resistor") from error
            if base(words[1]) == net and base(words[2]) == net:
                resistors.append((words[1], words[2], value))
        elif kind == "X" and len(words) > 5 and "fet" in words[5]:
            devices.append(words[1:6])
    if not resistors:
        raise NetlistError(f"{path} has no resistor of net {net}")
    return resistors, devices


def terminals(devices, net, gate, model):
    """The pieces of the net at the drain or source of every finger whose
    gate is on net gate and whose model holds model."""
    found = []
    for drain, gate_net, source, _, name in devices:
        if base(gate_net) == gate and model in name:
            found += [node for node in (drain, source) if base(node) == net]
    return found


def resistance(resistors, sources, sinks):
    """Mean rise of the sources per ampere, with the sources fed equal shares
    of the current and the sinks joined to ground: the resistance that the
    whole current of a group of fingers sees."""
    nodes = sorted({a for a, _, _ in resistors} | {b for _, b, _ in resistors})
    index = {node: k for k, node in enumerate(nodes)}
    for node in list(sources) + list(sinks):
        if node not in index:
            raise NetlistError(f"terminal {node} is on no resistor of the net")
    if not sources or not sinks:
        raise NetlistError("a group of terminals is empty")
    matrix = lil_matrix((len(nodes), len(nodes)))
    for a, b, value in resistors:
        i, j = index[a], index[b]
        conductance = 1.0 / value
        matrix[i, i] += conductance
        matrix[j, j] += conductance
        matrix[i, j] -= conductance
        matrix[j, i] -= conductance
    for node in sinks:
        matrix[index[node], index[node]] += 1e9
    current = np.zeros(len(nodes))
    for node in sources:
        current[index[node]] += 1.0 / len(sources)
    voltage = spsolve(matrix.tocsr(), current)
    return float(np.mean([voltage[index[node]] for node in sources]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire resistance of a net between two groups")
    parser.add_argument("netlist")
    parser.add_argument("net")
    parser.add_argument("--to", required=True, metavar="GATE:MODEL",
                        help="the fingers the current leaves by, named by gate net and model")
    parser.add_argument("--from", dest="start", required=True, metavar="GATE:MODEL", action="append",
                        help="the fingers the current enters by; given again for another group")
    arguments = parser.parse_args(argv)
    try:
        resistors, devices = read(arguments.netlist, arguments.net)
        gate, _, model = arguments.to.partition(":")
        sinks = terminals(devices, arguments.net, gate, model)
        for start in arguments.start:
            gate, _, model = start.partition(":")
            sources = terminals(devices, arguments.net, gate, model)
            value = resistance(resistors, sources, sinks)
            print(f"{arguments.net}: {value:.1f} ohm from the {len(sources)} terminals at "
                  f"{start} to the {len(sinks)} at {arguments.to}")
    except NetlistError as error:
        print(f"wire_resistance: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
