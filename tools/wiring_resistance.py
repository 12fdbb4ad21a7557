#!/usr/bin/env python3
"""Resistance from each tank port to its MIM plates, varactor gates and pair gates in an extracted tank_core."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HALVES = ("tankp", "tankn")
GROUPS = ("mim", "varactor", "pair")
MIM_MODELS = ("cap_cmim", "cap_rfcmim")
MOS_MODELS = re.compile(r"sg13_(lv|hv)_nmos$", re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohms: float


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str


@dataclass(frozen=True)
class Result:
    half: str
    group: str
    terminals: int
    together_ohm: float
    worst_ohm: float
    worst_device: str


def net_of(node):
    return node.split("__")[0]


def value(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_netlist(text, cell="tank_core"):
    """Resistors and devices of one subcircuit."""
    inside, found = False, False
    resistors, devices = [], []
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = keyword[0]
        if kind == "r":
            if len(tokens) < 4:
                raise NetlistError(f"resistor with too few fields: {line}")
            ohms = value(tokens[3])
            if ohms <= 0:
                raise NetlistError(f"resistor of {tokens[3]} ohm: {line}")
            resistors.append(Resistor(tokens[0], tokens[1], tokens[2], ohms))
        elif kind == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 3:
                raise NetlistError(f"instance with too few nodes: {line}")
            devices.append(Device(tokens[0], tuple(positional[:-1]), positional[-1]))
    if not found:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    if not resistors:
        raise NetlistError(f"{cell} holds no resistor: not an RC extraction")
    return resistors, devices


def terminals(devices, half):
    """Terminal nodes on the half's net, by group, each with its device."""
    groups = {group: [] for group in GROUPS}
    for device in devices:
        if device.model.lower() in MIM_MODELS:
            if net_of(device.nodes[0]) == half:
                groups["mim"].append((device.nodes[0], device.name))
        elif MOS_MODELS.match(device.model) and len(device.nodes) >= 4:
            drain, gate, source, body = device.nodes[:4]
            if net_of(gate) != half:
                continue
            if net_of(drain) == net_of(source) == net_of(body):
                groups["varactor"].append((gate, device.name))
            else:
                groups["pair"].append((gate, device.name))
    return groups


def conductance_matrix(resistors, half):
    """Nodal matrix of the half's resistors, over the nodes that reach its port."""
    wires = [r for r in resistors if net_of(r.a) == half and net_of(r.b) == half and r.a != r.b]
    neighbours = {}
    for r in wires:
        neighbours.setdefault(r.a, set()).add(r.b)
        neighbours.setdefault(r.b, set()).add(r.a)
    if half not in neighbours:
        raise NetlistError(f"the port {half} has no resistor")
    reached, stack = {half}, [half]
    while stack:
        for other in neighbours[stack.pop()] - reached:
            reached.add(other)
            stack.append(other)
    order = {node: index for index, node in enumerate(sorted(reached, key=lambda node: (node != half, node)))}
    matrix = np.zeros((len(order), len(order)))
    for r in wires:
        if r.a in order:
            i, j, g = order[r.a], order[r.b], 1.0 / r.ohms
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g
    return matrix, order


def between(matrix, high, low):
    """Resistance between two sets of node indices, each set shorted together."""
    fixed = set(high) | set(low)
    if set(high) & set(low):
        raise NetlistError("the two ends share a node")
    free = [index for index in range(len(matrix)) if index not in fixed]
    potential = np.zeros(len(matrix))
    potential[list(high)] = 1.0
    if free:
        rhs = -matrix[np.ix_(free, list(high))].sum(axis=1)
        potential[free] = np.linalg.solve(matrix[np.ix_(free, free)], rhs)
    return 1.0 / (matrix[list(high)] @ potential).sum()


def indices(order, nodes):
    missing = [node for node in nodes if node not in order]
    if missing:
        raise NetlistError(f"{missing[0]} has no resistive path to the port")
    return sorted({order[node] for node in nodes})


def group_resistance(matrix, order, nodes):
    """Port to every node of the group shorted together, and port to each node alone."""
    targets = indices(order, nodes)
    together = between(matrix, [0], targets)

    # port grounded: the diagonal of the inverse gives the resistance to each node alone
    size = len(order)
    rest = list(range(1, size))
    columns = np.zeros((size - 1, len(targets)))
    for column, target in enumerate(targets):
        columns[target - 1, column] = 1.0
    solved = np.linalg.solve(matrix[np.ix_(rest, rest)], columns)
    alone = {target: solved[target - 1, column] for column, target in enumerate(targets)}
    return together, alone


def measure(resistors, devices):
    results = []
    for half in HALVES:
        matrix, order = conductance_matrix(resistors, half)
        for group, pins in terminals(devices, half).items():
            if not pins:
                raise NetlistError(f"no {group} terminal on {half}")
            together, alone = group_resistance(matrix, order, [node for node, _ in pins])
            worst_node, worst_device = max(pins, key=lambda pin: alone[order[pin[0]]])
            results.append(Result(half, group, len(pins), together, alone[order[worst_node]], worst_device))
    return results


def returns(resistors, devices):
    """Resistance between the halves on the nets that close the tank's current: the MIM bottom
    plates on vss, and the varactors' sources and drains on their tuning net."""
    plates = {half: [] for half in HALVES}
    channels = {half: [] for half in HALVES}
    for device in devices:
        if device.model.lower() in MIM_MODELS and net_of(device.nodes[0]) in plates:
            plates[net_of(device.nodes[0])].append(device.nodes[1])
        elif MOS_MODELS.match(device.model) and len(device.nodes) >= 4:
            drain, gate, source, body = device.nodes[:4]
            if net_of(gate) in channels and net_of(drain) == net_of(source) == net_of(body):
                channels[net_of(gate)] += [drain, source]
    found = {}
    for name, ends in (("mim_return", plates), ("varactor_return", channels)):
        nets = {net_of(node) for nodes in ends.values() for node in nodes}
        if len(nets) != 1 or not all(ends.values()):
            raise NetlistError(f"the {name.replace('_', ' ')} path has no single net joining both halves")
        net = nets.pop()
        matrix, order = conductance_matrix(resistors, net)
        found[name] = (net, between(matrix, indices(order, ends["tankp"]), indices(order, ends["tankn"])))
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    return read_netlist(path.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/tank_core.spice")
    args = parser.parse_args()
    try:
        netlist = read(args.netlist)
        results = measure(*netlist)
        paths = returns(*netlist)
    except NetlistError as error:
        print(f"wiring_resistance: {error}", file=sys.stderr)
        return 1
    except np.linalg.LinAlgError as error:
        print(f"wiring_resistance: the resistor network can't be solved ({error})", file=sys.stderr)
        return 1

    print(f"{'half':<6} {'group':<9} {'terminals':>9} {'together':>10} {'worst':>9}  worst device")
    for item in results:
        print(f"{item.half:<6} {item.group:<9} {item.terminals:>9} {item.together_ohm:>10.4f} "
              f"{item.worst_ohm:>9.4f}  {item.worst_device}")
    print()
    print(f"{'between the halves':<24} {'net':<6} {'ohm':>8}")
    for name, (net, ohms) in paths.items():
        print(f"{name.replace('_', ' '):<24} {net:<6} {ohms:>8.4f}")
    for item in results:
        print(f"{item.half}_{item.group}_ohm = {item.together_ohm:.4g}")
        print(f"{item.half}_{item.group}_worst_ohm = {item.worst_ohm:.4g}")
    for name, (_, ohms) in paths.items():
        print(f"{name}_ohm = {ohms:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
