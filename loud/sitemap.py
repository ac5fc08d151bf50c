"""The drawn site map of unit_array, read back from its flat extracted netlist, and what gradients do to it."""

import re
from dataclasses import dataclass, field

import numpy as np

from loud.linearity import endpoint_fit, worst

RAMP_UNITS = 255
ARRAY_ROWS = 25
ARRAY_COLUMNS = 16
GRADIENT = 0.01

SITE = re.compile(r"(?:^|_)site_(\d+)_(\d+)(?=_|$)")
UNIT_LINE = re.compile(r"unit_on(\d+)")
CONTROL_LINE = re.compile(r"unit_on\d+|trim\d+")
GATE_LINE = "vbp"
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
        return self.nets[1]


@dataclass
class Netlist:
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def base_net(net):
    """Net that an extracted piece belongs to; with resistance, the pieces of NET are NET__*."""
    return net.split("__", 1)[0]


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


def read_netlist(path, cell="unit_array"):
    """Transistors and capacitors of one flat subcircuit; any line it cannot place fails."""
    netlist = Netlist()
    inside = None
    found = False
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
                if found:
                    raise NetlistError(f"{where}: {cell} is defined twice")
                found = True
            continue
        if tokens[0] == ".ends":
            if inside is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            inside = None
            continue
        if inside != cell:
            continue
        element(netlist, tokens, where)
    if inside is not None:
        raise NetlistError(f"{path}: .subckt {inside} has no .ends")
    if not found:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not netlist.transistors:
        raise NetlistError(f"{path}: {cell} holds no transistor of its own, so it is not a flat extracted netlist")
    return netlist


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
        if len(positional) != 4:
            raise NetlistError(f"{where}: capacitor is not NAME NET NET VALUE")
        try:
            value = spice_number(positional[3])
        except ValueError as error:
            raise NetlistError(f"{where}: {error}") from None
        netlist.capacitors.append((positional[1], positional[2], value))
    elif kind in "rd":
        if len(positional) < 3:
            raise NetlistError(f"{where}: {positional[0]} has fewer than two nets")
    else:
        raise NetlistError(f"{where}: unexpected line '{' '.join(tokens)[:60]}'")


def site_map(netlist, units=RAMP_UNITS, rows=ARRAY_ROWS, columns=ARRAY_COLUMNS):
    """Site (row, column) that each unit_on<k> line drives, for k below units.

    A line drives the site named by the other nets of the transistors whose
    gate is on it. Every line must drive exactly one site, and no site may
    hang on two lines.
    """
    sites = {}
    for transistor in netlist.transistors:
        line = UNIT_LINE.fullmatch(base_net(transistor.gate))
        if not line:
            continue
        k = int(line.group(1))
        if k >= units:
            raise NetlistError(f"unit_on{k} is not a line of a {units}-unit array")
        named = set()
        for net in transistor.nets[:1] + transistor.nets[2:]:
            match = SITE.search(base_net(net))
            if match:
                named.add((int(match.group(1)), int(match.group(2))))
        if not named:
            raise NetlistError(f"{transistor.name} on unit_on{k} names no site in its nets {' '.join(transistor.nets)}")
        for row, column in named:
            if row >= rows or column >= columns:
                raise NetlistError(f"site_{row}_{column} lies outside a {rows} x {columns} array")
        sites.setdefault(k, set()).update(named)

    missing = [k for k in range(units) if k not in sites]
    if missing:
        raise NetlistError(f"no site for unit_on{', unit_on'.join(str(k) for k in missing[:8])}"
                           + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    drawn = {}
    for k in range(units):
        if len(sites[k]) != 1:
            named = ", ".join(f"site_{row}_{column}" for row, column in sorted(sites[k]))
            raise NetlistError(f"unit_on{k} drives {len(sites[k])} sites: {named}")
        drawn[k] = next(iter(sites[k]))
    owners = {}
    for k, site in drawn.items():
        if site in owners:
            raise NetlistError(f"site_{site[0]}_{site[1]} hangs on unit_on{owners[site]} and unit_on{k}")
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
