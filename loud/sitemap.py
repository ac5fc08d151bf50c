"""The drawn site map of unit_array, read back from its flat extracted netlist, and what gradients do to it."""

import re
from dataclasses import dataclass, field

import numpy as np

from loud.linearity import endpoint_fit, worst

RAMP_UNITS = 255
ARRAY_ROWS = 25
ARRAY_COLUMNS = 16
GRADIENT = 0.01

UNIT_LINE = re.compile(r"unit_on(\d+)")
CONTROL_LINE = re.compile(r"unit_on\d+|trim\d+")
GATE_LINE = "vbp"
CASCODE_LINE = "vcp"
# Magic names an unlabelled node after a corner of its first tile, in units of 5 nm, and the
# pieces that resistance extraction cuts from it keep that name after the schematic's
POSITION = re.compile(r"__a_(n?\d+)_(n?\d+)(?=[a-z]|$)")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


@dataclass
class Transistor:
    name: str
    nets: tuple
    model: str

    @property
    def gate(self):
        return base_net(self.nets[1])

    @property
    def channel(self):
        return {base_net(self.nets[0]), base_net(self.nets[2])}


@dataclass
class Netlist:
    ports: set = field(default_factory=set)
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    positions: dict = field(default_factory=dict)


def base_net(net):
    """Net that an extracted piece belongs to; with resistance, the pieces of NET are NET__*."""
    return net.split("__", 1)[0]


def magic_coordinate(text):
    return -int(text[1:]) if text.startswith("n") else int(text)


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(path):
    try:
        text = open(path, errors="strict").read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def cell_body(path, cell="unit_array"):
    """Ports of .subckt cell, and (where, tokens) of each line inside it; a broken nesting fails."""
    inside = None
    ports = None
    body = []
    for number, line in logical_lines(path):
        tokens = line.split()
        where = f"{path}:{number}"
        if tokens[0] == ".subckt":
            if inside is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {inside}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            inside = tokens[1]
            if inside == cell:
                if ports is not None:
                    raise NetlistError(f"{where}: {cell} is defined twice")
                ports = tokens[2:]
            continue
        if tokens[0] == ".ends":
            if inside is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            inside = None
            continue
        if inside == cell:
            body.append((where, tokens))
    if inside is not None:
        raise NetlistError(f"{path}: .subckt {inside} has no .ends")
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return ports, body


def read_netlist(path, cell="unit_array"):
    """Ports, transistors, capacitors and node positions of one flat subcircuit; any line it cannot place fails."""
    netlist = Netlist()
    ports, body = cell_body(path, cell)
    netlist.ports = set(ports)
    for where, tokens in body:
        element(netlist, tokens, where)
        for token in tokens[1:]:
            position = POSITION.search(token)
            if position:
                point = (magic_coordinate(position.group(1)), magic_coordinate(position.group(2)))
                known = netlist.positions.setdefault(base_net(token), point)
                if known != point:
                    raise NetlistError(f"{where}: {base_net(token)} is named after two places")
    if not netlist.transistors:
        raise NetlistError(f"{path}: {cell} holds no transistor of its own, so it is not a flat extracted netlist")
    return netlist


def two_terminal(positional, where, kind):
    """(net, net, value) of a NAME NET NET VALUE line, its tokens without key=value pairs."""
    if len(positional) != 4:
        raise NetlistError(f"{where}: {kind} is not NAME NET NET VALUE")
    try:
        value = spice_number(positional[3])
    except ValueError as error:
        raise NetlistError(f"{where}: {error}") from None
    return positional[1], positional[2], value


def element(netlist, tokens, where):
    kind = tokens[0][0]
    positional = [token for token in tokens if "=" not in token]
    if kind in "xm":
        if len(positional) < 3:
            raise NetlistError(f"{where}: instance without nets")
        model = positional[-1]
        nets = tuple(positional[1:-1])
        if "fet" in model:
            if len(nets) != 4:
                raise NetlistError(f"{where}: transistor {positional[0]} has {len(nets)} nets, not 4")
            netlist.transistors.append(Transistor(positional[0], nets, model))
    elif kind == "c":
        netlist.capacitors.append(two_terminal(positional, where, "capacitor"))
    elif kind in "rd":
        if len(positional) < 3:
            raise NetlistError(f"{where}: {positional[0]} has fewer than two nets")
    else:
        raise NetlistError(f"{where}: unexpected line '{' '.join(tokens)[:60]}'")


def grid_lines(values, count, axis):
    """Groups of the coordinates along one axis, one group a row or column of sites."""
    values = sorted(set(values))
    pitch = (values[-1] - values[0]) / (count - 1) if count > 1 else float("inf")
    groups = [[values[0]]]
    for value in values[1:]:
        if value - groups[-1][-1] > pitch / 2:
            groups.append([value])
        else:
            groups[-1].append(value)
    if len(groups) != count:
        raise NetlistError(f"the unit sources stand in {len(groups)} {axis}, not {count}")
    return {value: index for index, group in enumerate(groups) for value in group}


def source_sites(netlist, rows, columns):
    """Site (row, column) of every unit source, keyed by the node between it and its cascode."""
    nodes = []
    for transistor in netlist.transistors:
        if transistor.gate == GATE_LINE:
            inner = transistor.channel - netlist.ports
            if len(inner) != 1:
                raise NetlistError(f"{transistor.name} on {GATE_LINE} has {len(inner)} inner nets, not 1")
            node = inner.pop()
            if node not in netlist.positions:
                raise NetlistError(f"{node} carries no position; the site map needs extraction with resistance")
            nodes.append(node)
    if len(nodes) != rows * columns:
        raise NetlistError(f"{len(nodes)} unit sources on {GATE_LINE}, not {rows} x {columns}")
    row_of = grid_lines([netlist.positions[node][1] for node in nodes], rows, "rows")
    column_of = grid_lines([netlist.positions[node][0] for node in nodes], columns, "columns")
    sites = {}
    for node in nodes:
        x, y = netlist.positions[node]
        site = (row_of[y], column_of[x])
        if site in sites.values():
            raise NetlistError(f"two unit sources stand at row {site[0]}, column {site[1]}")
        sites[node] = site
    return sites


def site_map(netlist, units=RAMP_UNITS, rows=ARRAY_ROWS, columns=ARRAY_COLUMNS):
    """Site (row, column) that each unit_on<k> line drives, for k below units.

    A line drives the inverter whose gate is on it; that inverter's output
    steers a cascode on vcp, and the unit source under that cascode stands
    at the site, placed by its node's position. Every line must reach
    exactly one site, and no site may hang on two lines.
    """
    by_gate = {}
    for transistor in netlist.transistors:
        by_gate.setdefault(transistor.gate, []).append(transistor)
    sources = source_sites(netlist, rows, columns)

    drawn = {}
    for gate in by_gate:
        line = UNIT_LINE.fullmatch(gate)
        if line and int(line.group(1)) >= units:
            raise NetlistError(f"{gate} is not a line of a {units}-unit array")
    for k in range(units):
        drivers = by_gate.get(f"unit_on{k}", [])
        outputs = set().union(*(driver.channel for driver in drivers)) - netlist.ports
        if not outputs:
            raise NetlistError(f"no site for unit_on{k}: it drives no inner net")
        steered = set().union(*(switch.channel for output in outputs for switch in by_gate.get(output, []))) - netlist.ports
        reached = set()
        for cascode in by_gate.get(CASCODE_LINE, []):
            if cascode.channel & steered:
                reached |= cascode.channel - steered - netlist.ports
        sites = {sources[node] for node in reached if node in sources}
        if len(sites) != 1:
            named = ", ".join(f"row {row} column {column}" for row, column in sorted(sites))
            raise NetlistError(f"unit_on{k} drives {len(sites)} sites{': ' + named if named else ''}")
        drawn[k] = sites.pop()

    owners = {}
    for k, site in drawn.items():
        if site in owners:
            raise NetlistError(f"the site at row {site[0]}, column {site[1]} hangs on unit_on{owners[site]} and unit_on{k}")
        owners[site] = k
    return drawn


def coupling(netlist, victim=GATE_LINE):
    """Sum of the capacitance between any unit_on or trim piece and any piece of victim, in farads."""
    total = 0.0
    for first, second, value in netlist.capacitors:
        ends = {base_net(first), base_net(second)}
        if victim in ends and any(CONTROL_LINE.fullmatch(net) for net in ends - {victim}):
            total += value
    return total


def net_coupling(netlist, one, other):
    """Sum of the capacitance between any piece of net one and any piece of net other, in farads."""
    total = 0.0
    seen = set()
    for first, second, value in netlist.capacitors:
        ends = {base_net(first), base_net(second)}
        seen |= ends
        if ends == {one, other}:
            total += value
    for net in (one, other):
        if net not in seen:
            raise NetlistError(f"no capacitor on net {net}")
    return total


def map_inl(sites, currents):
    """INL in LSB at every code of a thermometer array whose unit k sits at sites[k].

    currents is the unit current at each (row, column), in any unit.
    """
    ordered = np.array([currents[site] for site in (sites[k] for k in range(len(sites)))], dtype=float)
    levels = np.concatenate([[0.0], np.cumsum(ordered)])
    return endpoint_fit(levels)[1]


def linear_gradient(axis, amount=GRADIENT, rows=ARRAY_ROWS, columns=ARRAY_COLUMNS):
    """Unit current at every site, changing by amount from one edge of the array to the other along axis (x or y)."""
    row, column = np.mgrid[0:rows, 0:columns]
    if axis == "x":
        position = column / (columns - 1)
    elif axis == "y":
        position = row / (rows - 1)
    else:
        raise ValueError(f"axis is x or y, not {axis}")
    return 1.0 + amount * (position - 0.5)


def bowl(amount=GRADIENT, rows=ARRAY_ROWS, columns=ARRAY_COLUMNS):
    """Unit current at every site, changing by amount from the centre to a corner as the square of the distance.

    Distances are in site pitches, taken as equal along both axes.
    """
    row, column = np.mgrid[0:rows, 0:columns]
    square = (row - (rows - 1) / 2) ** 2 + (column - (columns - 1) / 2) ** 2
    return 1.0 + amount * square / square.max()


def worst_inl(sites, currents):
    """Largest INL magnitude over every code, in LSB."""
    return abs(worst(map_inl(sites, currents)))
