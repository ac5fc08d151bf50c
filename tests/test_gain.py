import numpy as np
import pytest

from loud.bench_gain import write_deck
from loud.bench_trim import gain_phases, gain_register, unit_drive
from loud.bench_trim import write_deck as write_trim_deck
from loud.gain import ranges, search, spans, steps, worst_step

CODES = np.arange(32)


def ideal_span(gain, error=1.0):
    """Span of the transfer function, (480 / (465 + g)) of 600 mV, times a gain error."""
    return 0.600 * error * 480 / (465 + gain)


def linear_spans():
    """2 mV, 0.2 % of 600 mV, a code: 3.0 % above code 15 at code 0 and 3.2 % below at code 31."""
    return 0.600 - 0.0012 * (CODES - 15)


def test_span_is_top_less_start():
    starts = 0.300 + 0.0001 * CODES
    assert spans(starts, starts + linear_spans()) == pytest.approx(linear_spans(), abs=1e-12)


def test_ranges_of_the_transfer_function():
    up, down = ranges(ideal_span(CODES))
    assert up == pytest.approx(100 * 15 / 465, abs=1e-9)
    assert down == pytest.approx(100 * 16 / 496, abs=1e-9)


def test_ranges_keep_each_side_and_its_sign():
    up, down = ranges(linear_spans())
    assert up == pytest.approx(3.0, abs=1e-9)
    assert down == pytest.approx(3.2, abs=1e-9)


def test_steps_of_the_transfer_function():
    found = steps(ideal_span(CODES))
    assert len(found) == 31
    assert found[0] == pytest.approx(100 * 480 / (465 * 466), abs=1e-9)
    assert found[-1] == pytest.approx(100 * 480 / (495 * 496), abs=1e-9)
    assert found.max() == pytest.approx(0.22151, abs=1e-5)
    assert found.min() == pytest.approx(0.19550, abs=1e-5)
    assert worst_step(found) == pytest.approx(0.22151, abs=1e-5)


def test_a_rising_span_gives_a_negative_step():
    table = linear_spans()
    table[[7, 8]] = table[[8, 7]]
    found = steps(table)
    assert found[7] == pytest.approx(-0.2, abs=1e-9)
    assert found[6] == pytest.approx(0.4, abs=1e-9) and found[8] == pytest.approx(0.4, abs=1e-9)
    assert worst_step(found) == pytest.approx(-0.2, abs=1e-9)


def test_swapped_low_bits_are_not_monotonic():
    swapped = [(code & ~3) | (code >> 1 & 1) | (code << 1 & 2) for code in CODES]
    assert worst_step(steps(ideal_span(np.array(swapped)))) < 0


@pytest.mark.parametrize("low, high, expected", [(3, 20, 0.05), (20, 3, 0.05), (5, 9, 0.36), (9, 5, 0.36)])
def test_worst_step_is_farthest_from_the_middle_in_either_order(low, high, expected):
    found = np.full(31, 0.2)
    found[low] = 0.05 if expected == 0.05 else 0.36
    found[high] = 0.33 if expected == 0.05 else 0.05
    assert worst_step(found) == pytest.approx(expected)


@pytest.mark.parametrize("error, expected", [(1.0005, 15), (1.02, 25), (0.98, 5), (0.97, 1)])
def test_search_finds_the_nearest_span(error, expected):
    gain, span, measured = search(lambda code: ideal_span(code, error))
    assert gain == expected
    assert span == pytest.approx(ideal_span(expected, error))
    assert abs(span - 0.600) < 0.6e-3
    assert len(measured) <= 7


def test_out_of_range_keeps_the_end_code():
    gain, span, _ = search(lambda code: ideal_span(code, 0.96))
    assert gain == 0 and span < 0.600
    gain, span, _ = search(lambda code: ideal_span(code, 1.04))
    assert gain == 31 and span > 0.600


def test_rising_span_fails():
    with pytest.raises(ValueError):
        search(lambda code: 0.600 + 0.0012 * (code - 15))


def test_failed_measurement_fails():
    with pytest.raises(ValueError):
        search(lambda code: float("nan"))


@pytest.mark.parametrize("table", [linear_spans()[:31], np.append(linear_spans(), 0.5), np.where(CODES == 4, np.nan, linear_spans()),
                                   np.where(CODES == 15, 0.0, linear_spans())])
def test_short_long_or_garbled_spans_fail(table):
    for measure in (ranges, steps):
        with pytest.raises(ValueError):
            measure(table)


def test_starts_and_tops_of_unequal_length_fail():
    with pytest.raises(ValueError):
        spans(np.zeros(31), linear_spans())


@pytest.mark.parametrize("found", [np.full(30, 0.2), np.where(np.arange(31) == 2, np.nan, 0.2)])
def test_short_or_garbled_steps_fail(found):
    with pytest.raises(ValueError):
        worst_step(found)


@pytest.fixture
def stand_in(stand_in_bench):
    return stand_in_bench("gain_stand_in.sp", unit_drive() + gain_register())


def test_gain_sweeps_on_the_stand_in(stand_in):
    starts, tops = stand_in.gain_levels()
    assert starts == pytest.approx(np.full(32, 0.300), abs=1e-7)
    assert tops - starts == pytest.approx(ideal_span(CODES), abs=1e-7)
    assert stand_in.gmin == {"gain": 0}
    up, down = ranges(spans(starts, tops))
    assert up == pytest.approx(100 * 15 / 465, abs=1e-4) and down == pytest.approx(100 * 16 / 496, abs=1e-4)


def test_gain_register_rests_at_its_code_and_is_set_by_binary_code(stand_in):
    stand_in.session.run("alter vselect dc = 1", "op")
    assert stand_in.session.value("v(far)") == pytest.approx(0.300 + ideal_span(15), abs=1e-7)
    stand_in.set_gain(21)
    stand_in.session.run("op")
    assert stand_in.session.value("v(far)") == pytest.approx(0.300 + ideal_span(21), abs=1e-7)
    stand_in.session.run("alter vselect dc = 0", "op")
    assert stand_in.session.value("v(far)") == pytest.approx(0.300, abs=1e-7)


def test_gain_register_ramps_the_one_pin_that_changes(register_session):
    session = register_session("gain register alone", gain_register(), [f"gtrim{bit}" for bit in range(5)])
    session.run("op")
    assert [session.value(f"v(gtrim{bit})") for bit in range(5)] == pytest.approx([1.8, 1.8, 1.8, 1.8, 0], abs=1e-5)
    session.run("dc vgtrim_step 0 31 0.25")
    # steps 2 and 3 are codes 3 and 2, step 15 and 16 codes 8 and 24
    for point, levels in ((8, [1, 1, 0, 0, 0]), (10, [0.5, 1, 0, 0, 0]), (12, [0, 1, 0, 0, 0]),
                          (61, [0, 0, 0, 1, 0.25]), (64, [0, 0, 0, 1, 1]), (124, [0, 0, 0, 0, 1])):
        found = [session.value(f"v(gtrim{bit})[{point}]") for bit in range(5)]
        assert found == pytest.approx([1.8 * level for level in levels], abs=1e-5)


def test_gain_phase_walks_the_register_up_raises_the_code_and_walks_it_down(register_session):
    session = register_session("gain register and unit drive alone", gain_register(0) + unit_drive(),
                               [f"gtrim{bit}" for bit in range(5)] + [f"unit_on{k}" for k in range(255)])
    points, at_start, at_top = gain_phases()
    session.run(f"dc vgain_phase 0 {points[-1]:g} 0.125")
    # code 24 is step 16, at point 128 going up and 8 * (94 - 16) coming down; code 8 is step 15
    for index, code in ((at_start[24], 24), (at_top[24], 24), (at_start[8], 8), (at_top[8], 8), (at_top[0], 0)):
        found = [session.value(f"v(gtrim{bit})[{index}]") for bit in range(5)]
        assert found == pytest.approx([1.8 * (code >> bit & 1) for bit in range(5)], abs=1e-5)
    assert (at_start[24], at_top[24], at_top[0], len(points)) == (128, 624, 752, 753)
    # the code rises one unit a point from point 248, and is 255 from point 503 on
    for unit, index, level in ((0, 248, 0), (0, 249, 1.8), (1, 249, 0), (1, 250, 1.8), (2, 250, 0),
                               (254, 502, 0), (254, 503, 1.8), (254, at_top[31], 1.8), (0, at_start[31], 0)):
        assert session.value(f"v(unit_on{unit})[{index}]") == pytest.approx(level, abs=1e-5)


@pytest.mark.parametrize("write", [write_deck, write_trim_deck])
def test_gain_and_trim_decks_hold_the_whole_circuit(tmp_path, write):
    deck = write(tmp_path, "/header.spice", "/cells.spice").read_text()
    assert "benches/parts/code_drive.spice\n" in deck and "\nxdrive code unit_on0 unit_on1 " in deck and " unit_on254 code_drive\n" in deck
    assert "vgain_phase gain_phase 0 0\n" in deck
    assert "vselect select 0 0\n" in deck
    assert "vgtrim_step gtrim_step 0 10\n" in deck
    assert deck.count("\nbgtrim") == 5 and deck.count("\nrgtrim") == 5
    assert "akeep_newton [vdd]" in deck
    ports = [port for port in deck.split("xdut ")[1].split("+ loud_ramp")[0].split() if port != "+"]
    assert ports[:4] == ["vdd", "0", "vref", "out"]
    assert ports[4:] == [f"unit_on{k}" for k in range(255)] + [f"trim{bit}" for bit in range(5)] + [f"gtrim{bit}" for bit in range(5)]
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_gain_deck_holds_the_trim_pins_at_the_nominal_code(tmp_path):
    deck = write_deck(tmp_path, "/header.spice", "/cells.spice").read_text()
    assert "vtrim_high trim_high 0 {vdd}" in deck and "vtrim_step" not in deck
