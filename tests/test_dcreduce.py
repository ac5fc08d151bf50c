import io
from pathlib import Path

import numpy as np
import pytest

from loud.dcreduce import NetlistError, read, reduce, reduce_network, write

CASES = Path(__file__).parent / "cases"


def reduced(name="unit_dc.spice"):
    extracted = read(CASES / name)
    devices, resistors, shorted = reduce(extracted)
    return extracted, {device.name: device.pins for device in devices}, resistors, shorted


def node_voltages(resistors, injected, ground):
    """Nodal analysis with currents injected at some nodes and one node grounded."""
    nodes = sorted({node for one, other, _ in resistors for node in (one, other)} - {ground})
    index = {node: i for i, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for one, other, value in resistors:
        for a, b in ((one, other), (other, one)):
            if a != ground:
                matrix[index[a], index[a]] += 1 / value
                if b != ground:
                    matrix[index[a], index[b]] -= 1 / value
    currents = np.zeros(len(nodes))
    for node, current in injected.items():
        currents[index[node]] = current
    return dict(zip(nodes, np.linalg.solve(matrix, currents)))


def test_current_path_keeps_its_resistors_reduced_exactly():
    _, _, resistors, _ = reduced()
    assert resistors == [("dump", "dump__p1", pytest.approx(4.0)), ("out", "out__p1", pytest.approx(4.0)),
                         ("vdd", "vdd__p3", pytest.approx(4.0)), ("vdd", "vdd__p4", pytest.approx(5.0)),
                         ("vdd__p4", "vdd__p5", pytest.approx(3.0))]


def test_nets_without_channel_current_become_one_node_named_after_their_port():
    _, pins, _, _ = reduced()
    assert pins["X4".lower()] == ["on__p1", "unit_on0", "vss", "vss"]
    assert pins["x0"] == ["s", "vbp", "vdd__p3", "vdd__p4"]
    assert pins["x1"] == ["c", "vcp", "s", "vdd__p4"]
    assert pins["x6"] == ["off", "on__p1", "vss", "vss"]


def test_transistor_with_every_pin_on_one_net_is_dropped():
    _, pins, _, shorted = reduced()
    assert shorted == 1 and "x8" not in pins and len(pins) == 8


def test_written_netlist_has_no_capacitor_and_says_what_was_dropped():
    extracted = read(CASES / "unit_dc.spice")
    out = io.StringIO()
    write(extracted, *reduce(extracted), out)
    lines = out.getvalue().splitlines()
    assert "16 resistors, 2 capacitors and 9 transistors read" in lines[0]
    assert "5 resistors, no capacitor and 8 transistors written" in lines[0]
    assert lines[1] == ".subckt unit_array vdd vss vbp vcp out dump unit_on0"
    assert not any(line.startswith("c") for line in lines) and lines[-1] == ".ends"


def test_network_reduction_keeps_the_voltages_of_pinned_nodes():
    rng = np.random.default_rng(7)
    resistors = [("a", "n1", 1.0), ("n1", "n2", 2.0), ("n2", "b", 3.0), ("a", "b", 10.0), ("a", "b", 5.0),
                 ("b", "n3", 4.0), ("n3", "c", 6.0), ("n3", "n4", 2.0), ("n4", "c", 1.0), ("n4", "n5", 8.0),
                 ("n5", "a", 3.0), ("c", "stub1", 9.0), ("stub1", "stub2", 9.0), ("n5", "n3", 7.0)]
    resistors = [(one, other, value * rng.uniform(0.5, 2.0)) for one, other, value in resistors]
    pinned = {"a", "b", "c"}
    smaller = reduce_network(resistors, pinned)
    assert len(smaller) < len(resistors) and not any("stub" in node for r in smaller for node in r[:2])
    for injected in ({"b": 1e-3, "c": -2e-3}, {"c": 1e-3, "b": 3e-3}):
        full = node_voltages(resistors, injected, "a")
        small = node_voltages(smaller, injected, "a")
        for node in ("b", "c"):
            assert small[node] == pytest.approx(full[node], rel=1e-12)


def test_series_and_parallel_values():
    assert reduce_network([("a", "m", 100.0), ("m", "b", 100.0)], {"a", "b"}) == [("a", "b", 200.0)]
    assert reduce_network([("a", "b", 100.0), ("b", "a", 100.0)], {"a", "b"}) == [("a", "b", 50.0)]
    assert reduce_network([("a", "b", 30.0), ("b", "m", 60.0)], {"a", "b"}) == [("a", "b", 30.0)]


@pytest.mark.parametrize("name, message", [
    ("unit_dc_bad_value.spice", "is not a number"),
    ("unit_dc_three_pins.spice", "is not a four-pin transistor"),
    ("unit_dc_no_ends.spice", "has no .ends"),
    ("unit_dc_no_gate_line.spice", "has no port vbp"),
    ("unit_dc_junk_line.spice", "unexpected line"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        reduce(read(CASES / name))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        read(tmp_path / "missing.spice")
    (tmp_path / "other.spice").write_text(".subckt other a b\nr0 a b 1\n.ends\n")
    with pytest.raises(NetlistError, match="no .subckt unit_array"):
        read(tmp_path / "other.spice")
