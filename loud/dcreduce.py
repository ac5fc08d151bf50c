"""The extracted unit_array reduced for operating points: only the wiring that carries the unit currents keeps its resistance.

In a .dc no current flows into a gate or a capacitor, so a net that carries no channel current
has one potential along all its pieces, and its resistors can be shorted and its capacitors
dropped. The nets on the unit current's path (vdd through source, cascode and switch to out and
dump) keep their resistors, reduced exactly where a node holds no pin: a dangling piece is
dropped, two resistors in series become one, and resistors in parallel become one.
"""

import sys
from collections import defaultdict
from dataclasses import dataclass, field

from loud.sitemap import NetlistError, cell_body, two_terminal

GATE_LINE = "vbp"


@dataclass
class Device:
    name: str
    pins: list
    rest: list

    @property
    def channel(self):
        return (self.pins[0], self.pins[2])


@dataclass
class Extracted:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: int = 0


class Nets:
    """Union-find over nodes."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        parent = self.parent.setdefault(node, node)
        while parent != node:
            grand = self.parent[parent]
            self.parent[node] = grand
            node, parent = parent, grand
        return node

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)


def read(path, cell="unit_array"):
    ports, body = cell_body(path, cell)
    extracted = Extracted(cell, ports)
    for where, tokens in body:
        kind = tokens[0][0]
        positional = [token for token in tokens if "=" not in token]
        if kind == "x":
            if len(positional) != 6 or "fet" not in positional[5]:
                raise NetlistError(f"{where}: '{' '.join(tokens)[:60]}' is not a four-pin transistor")
            extracted.devices.append(Device(tokens[0], positional[1:5], tokens[5:]))
        elif kind == "r":
            one, other, value = two_terminal(positional, where, "resistor")
            if value <= 0:
                raise NetlistError(f"{where}: resistor of {positional[3]}")
            extracted.resistors.append((one, other, value))
        elif kind == "c":
            extracted.capacitors += 1
        else:
            raise NetlistError(f"{where}: unexpected line '{' '.join(tokens)[:60]}'")
    if not extracted.devices:
        raise NetlistError(f"{path}: {cell} holds no transistor")
    return extracted


def current_nets(extracted, nets):
    """Nets on the unit current's path: from the channels of the sources on vbp, through channels, up to the ports."""
    if GATE_LINE not in extracted.ports:
        raise NetlistError(f"{extracted.name} has no port {GATE_LINE}")
    gate = nets.find(GATE_LINE)
    ports = {nets.find(port) for port in extracted.ports}
    by_net = defaultdict(list)
    for device in extracted.devices:
        for pin in device.channel:
            by_net[nets.find(pin)].append(device)
    sources = [device for device in extracted.devices if nets.find(device.pins[1]) == gate]
    if not sources:
        raise NetlistError(f"no transistor of {extracted.name} has its gate on {GATE_LINE}")
    found = set()
    waiting = [nets.find(pin) for device in sources for pin in device.channel]
    while waiting:
        net = waiting.pop()
        if net in found:
            continue
        found.add(net)
        if net in ports:
            continue
        waiting.extend(nets.find(pin) for device in by_net[net] for pin in device.channel)
    return found


def reduce_network(resistors, pinned):
    """Exact reduction of a resistor network whose pinned nodes are kept: dangling, series and parallel resistors."""
    edges = {}
    around = defaultdict(set)

    def add(one, other, value):
        if one == other:
            return
        key = (one, other) if one < other else (other, one)
        if key in edges:
            edges[key] = edges[key] * value / (edges[key] + value)
        else:
            edges[key] = value
            around[one].add(other)
            around[other].add(one)

    def remove(one, other):
        key = (one, other) if one < other else (other, one)
        value = edges.pop(key)
        around[one].discard(other)
        around[other].discard(one)
        return value

    for one, other, value in resistors:
        add(one, other, value)
    waiting = [node for node in around if node not in pinned]
    while waiting:
        node = waiting.pop()
        if node in pinned or node not in around:
            continue
        neighbours = list(around[node])
        if len(neighbours) == 1:
            remove(node, neighbours[0])
            waiting.append(neighbours[0])
        elif len(neighbours) == 2:
            first, second = neighbours
            value = remove(node, first) + remove(node, second)
            add(first, second, value)
            waiting.extend(neighbours)
        if not around[node]:
            del around[node]
    return [(one, other, value) for (one, other), value in sorted(edges.items())]


def reduce(extracted):
    nets = Nets()
    for one, other, _ in extracted.resistors:
        nets.join(one, other)
    for device in extracted.devices:
        for pin in device.pins:
            nets.find(pin)
    for port in extracted.ports:
        nets.find(port)

    kept = current_nets(extracted, nets)

    # one node a merged net, named after its port where it has one
    names = {}
    for port in extracted.ports:
        root = nets.find(port)
        if root not in kept:
            if root in names and names[root] != port:
                raise NetlistError(f"ports {names[root]} and {port} are one net")
            names[root] = port

    def node(pin):
        root = nets.find(pin)
        if root in kept:
            return pin
        return names.setdefault(root, pin)

    devices = []
    shorted = 0
    for device in extracted.devices:
        pins = [node(pin) for pin in device.pins]
        if len({nets.find(pin) for pin in device.pins}) == 1:
            shorted += 1
            continue
        devices.append(Device(device.name, pins, device.rest))

    pinned = set(extracted.ports)
    for device in devices:
        pinned.update(device.pins)
    resistors = reduce_network([r for r in extracted.resistors if nets.find(r[0]) in kept], pinned)
    return devices, resistors, shorted


def write(extracted, devices, resistors, shorted, out):
    out.write(f"* {extracted.name} extracted, reduced for .dc by loud/dcreduce.py: {len(extracted.resistors)} resistors,"
              f" {extracted.capacitors} capacitors and {len(extracted.devices)} transistors read,"
              f" {len(resistors)} resistors, no capacitor and {len(devices)} transistors written,"
              f" {shorted} transistors with every pin on one net dropped\n")
    out.write(f".subckt {extracted.name} {' '.join(extracted.ports)}\n")
    for device in devices:
        out.write(f"{device.name} {' '.join(device.pins)} {' '.join(device.rest)}\n")
    for index, (one, other, value) in enumerate(resistors):
        out.write(f"rdc{index} {one} {other} {value:.6g}\n")
    out.write(".ends\n")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m loud.dcreduce EXTRACTED.spice REDUCED.spice")
    try:
        extracted = read(sys.argv[1])
        devices, resistors, shorted = reduce(extracted)
    except NetlistError as error:
        raise SystemExit(f"dcreduce: {error}")
    with open(sys.argv[2], "w") as out:
        write(extracted, devices, resistors, shorted, out)


if __name__ == "__main__":
    main()
