from pathlib import Path

import pytest

from loud.decks import gmin_points, read_code_sweep, sweep_effort, total_iterations, without_shorted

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


def test_gmin_points_count_each_start_once():
    # three starts, one of them true gmin stepping and two behind a progress line
    text = (CASES / "dc_log_tt.log").read_text()
    assert gmin_points(text) == 3
    assert total_iterations(text) == 7062


def test_log_without_gmin_stepping_counts_none():
    assert gmin_points("Reference value :  0.00000e+00\nTotal iterations = 40\n") == 0


@pytest.mark.parametrize("case", ["dc_log_no_rusage.log", "dc_log_garbled.log", "dc_log_twice.log"])
def test_iterations_missing_garbled_or_twice_fail(case):
    with pytest.raises(ValueError):
        total_iterations((CASES / case).read_text())


def test_sweep_effort_of_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        sweep_effort(tmp_path)


def write_sweep(path, codes):
    path.write_text("".join(f" {code:.6e}  {0.3 + code * 0.6 / 255:.6e}\n" for code in codes))


def test_code_sweep_gives_every_code(tmp_path):
    write_sweep(tmp_path / "levels.txt", range(256))
    (far,) = read_code_sweep(tmp_path, 1)
    assert far[0] == pytest.approx(0.3) and far[255] == pytest.approx(0.9)


@pytest.mark.parametrize("codes", [range(255), [0, 2, 1] + list(range(3, 256))])
def test_short_or_reordered_code_sweep_fails(tmp_path, codes):
    write_sweep(tmp_path / "levels.txt", codes)
    with pytest.raises(SystemExit):
        read_code_sweep(tmp_path, 1)
