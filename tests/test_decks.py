from pathlib import Path

from loud.decks import without_shorted

CASES = Path(__file__).parent / "cases"


def test_transistors_on_one_node_are_left_out_and_the_rest_kept_line_for_line(tmp_path):
    copy = tmp_path / "cells.spice"
    assert without_shorted(CASES / "shorted.spice", copy) == 2
    kept = copy.read_text().splitlines()
    original = (CASES / "shorted.spice").read_text().splitlines()
    assert kept == [line for line in original if not line.startswith(("X1 ", "X2 ", "+ vss "))]


def test_missing_netlist_fails(tmp_path):
    try:
        without_shorted(tmp_path / "missing.spice", tmp_path / "copy.spice")
    except OSError:
        return
    raise AssertionError("a missing netlist was copied")
