from pathlib import Path

import numpy as np
import pytest

from loud.sitemap import (NetlistError, bowl, coupling, linear_gradient, magic_coordinate, map_inl, net_coupling, read_netlist,
                          site_map, spice_number, worst_inl)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def row_order(rows, columns, units):
    return {k: divmod(k, columns) for k in range(units)}


def point_pairs(rows, columns):
    """Units in pairs, each pair's second site the first's mirror through the centre."""
    sites = {}
    k = 0
    for row in range(rows // 2):
        for column in range(columns):
            sites[k] = (row, column)
            sites[k + 1] = (rows - 1 - row, columns - 1 - column)
            k += 2
    return sites


def read_2x2(name="array_2x2.spice"):
    return site_map(read_netlist(CASES / name), units=3, rows=2, columns=2)


def test_drawn_map_of_2x2_is_read_back():
    assert read_2x2() == {0: (1, 1), 1: (0, 0), 2: (1, 0)}


def test_coupling_counts_every_piece_of_unit_on_trim_and_vbp_only():
    total = coupling(read_netlist(CASES / "array_2x2.spice"))
    assert total == pytest.approx(0.361e-15, rel=1e-9)


def test_net_coupling_sums_pieces_of_both_nets_in_either_order():
    netlist = read_netlist(CASES / "array_2x2.spice")
    assert net_coupling(netlist, "out", "vbp") == pytest.approx(0.28e-15, rel=1e-9)
    assert net_coupling(netlist, "vbp", "out") == pytest.approx(0.28e-15, rel=1e-9)


def test_net_coupling_fails_on_a_net_without_capacitors():
    with pytest.raises(NetlistError):
        net_coupling(read_netlist(CASES / "array_2x2.spice"), "dump", "vbp")


def test_row_order_gradient_along_y_has_hand_answer():
    # rows carry 0.995, 0.99833, 1.00167 and 1.005 of a unit; code 8 sums the first two rows,
    # 7.97333 against 8 * 14.995 / 15, so its INL is -0.02401 LSB and no code is worse
    sites = row_order(4, 4, 15)
    inl = map_inl(sites, linear_gradient("y", rows=4, columns=4))
    assert np.argmax(np.abs(inl)) == 8
    assert inl[8] == pytest.approx(-0.024008, abs=2e-6)


def test_row_order_gradient_along_x_has_hand_answer():
    # code 2 sums 0.995 and 0.99833, against 2 * 14.995 / 15
    sites = row_order(4, 4, 15)
    inl = map_inl(sites, linear_gradient("x", rows=4, columns=4))
    assert np.argmax(np.abs(inl)) == 2
    assert inl[2] == pytest.approx(-0.006002, abs=2e-6)


def test_plain_row_order_of_full_array_adds_a_third_of_an_lsb():
    # with g = 0.01, row r carries 1 + g (r / 15 - 1 / 2); code 128 sums rows 0 to 7, 128 - 34.13 g,
    # and the lsb is 1 - g / 510, so code 128 lies 34.13 g - 128 g / 510 = 0.3388 LSB low
    sites = row_order(16, 16, 255)
    inl = map_inl(sites, linear_gradient("y", rows=16, columns=16))
    assert np.argmax(np.abs(inl)) == 128
    assert inl[128] == pytest.approx(-0.3388, abs=2e-4)


def test_twice_the_gradient_gives_twice_the_inl():
    sites = row_order(4, 4, 15)
    single = worst_inl(sites, linear_gradient("y", rows=4, columns=4))
    double = worst_inl(sites, linear_gradient("y", amount=0.02, rows=4, columns=4))
    assert double == pytest.approx(2 * single, rel=0.01)


def test_point_symmetric_pairs_cancel_a_gradient():
    sites = point_pairs(16, 16)
    for axis in "xy":
        assert worst_inl(sites, linear_gradient(axis, rows=16, columns=16)) < 0.006
    assert worst_inl(row_order(16, 16, 256), linear_gradient("y", rows=16, columns=16)) > 0.3


@pytest.mark.parametrize("axis", ["x", "y"])
def test_sign_of_gradient_keeps_worst_magnitude(axis):
    sites = row_order(4, 4, 15) if axis == "y" else {k: (column, row) for k, (row, column) in row_order(4, 4, 15).items()}
    rising = worst_inl(sites, linear_gradient(axis, rows=4, columns=4))
    falling = worst_inl(sites, linear_gradient(axis, amount=-0.01, rows=4, columns=4))
    assert rising == pytest.approx(0.024008, abs=1e-4)
    assert falling == pytest.approx(rising, rel=0.01)


def test_bowl_is_one_percent_from_centre_to_corner():
    currents = bowl(rows=25, columns=16)
    assert currents.max() == pytest.approx(1.01)
    assert currents[0, 0] == currents[24, 15] == currents.max()
    assert currents[12, 7] == currents[12, 8] == currents.min()


def test_unknown_axis_fails():
    with pytest.raises(ValueError):
        linear_gradient("z")


@pytest.mark.parametrize("name, says", [
    ("array_2x2_missing_line.spice", "no site for unit_on2"),
    ("array_2x2_two_sites.spice", "unit_on2 drives 2 sites"),
    ("array_2x2_shared_site.spice", "row 0, column 0 hangs on unit_on1 and unit_on2"),
    ("array_2x2_no_positions.spice", "carries no position"),
])
def test_drawn_map_slips_fail(name, says):
    with pytest.raises(NetlistError, match=says):
        read_2x2(name)


def test_line_beyond_the_array_fails():
    with pytest.raises(NetlistError, match="not a line"):
        site_map(read_netlist(CASES / "array_2x2.spice"), units=2, rows=2, columns=2)


@pytest.mark.parametrize("rows, columns, says", [(3, 2, "4 unit sources on vbp, not 3 x 2"), (4, 1, "in 2 rows, not 4")])
def test_grid_of_another_size_fails(rows, columns, says):
    with pytest.raises(NetlistError, match=says):
        site_map(read_netlist(CASES / "array_2x2.spice"), units=3, rows=rows, columns=columns)


@pytest.mark.parametrize("name, says", [
    ("array_2x2_garbled.spice", "has no .ends"),
    ("array_2x2_three_nets.spice", "has 3 nets"),
    ("array_2x2_junk_line.spice", "unexpected line"),
    ("array_2x2_bad_value.spice", "not a number"),
    ("no_such_file.spice", "No such file"),
])
def test_garbled_netlists_fail(name, says):
    with pytest.raises(NetlistError, match=says):
        read_netlist(CASES / name)


def test_schematic_has_no_drawn_map():
    with pytest.raises(NetlistError, match="no transistor of its own"):
        read_netlist(ROOT / "cells" / "unit_array.spice")


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no .subckt unit_array"):
        read_netlist(ROOT / "cells" / "unit_cell.spice")


@pytest.mark.parametrize("text, value", [("0.2f", 0.2e-15), ("1.5e-16", 1.5e-16), ("3meg", 3e6), ("2m", 2e-3), ("12", 12.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text, value", [("35575", 35575), ("n120", -120)])
def test_magic_coordinates(text, value):
    assert magic_coordinate(text) == value


def test_sweep_with_a_gate_line_outside_the_supply_fails():
    from loud.bench_array import inside_supply
    good = np.array([0.30, 0.45, 0.90])
    inside_supply({"out": good, "vbp": np.full(3, 0.475)}, 1.8)
    with pytest.raises(SystemExit, match="v\\(vbp\\) leaves the supply"):
        inside_supply({"out": good, "vbp": np.array([0.475, -1.449e5, 0.475])}, 1.8)
    with pytest.raises(SystemExit, match="v\\(out\\) leaves the supply"):
        inside_supply({"out": np.array([0.3, 1.85, 0.9]), "vbp": np.full(3, 0.475)}, 1.8)
