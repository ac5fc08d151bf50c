import pytest

from loud import LSB, binary_to_gray, gray_to_binary
from loud.bench_trim import DRIFT_SWEEP, trim_register, write_deck
from loud.session import SessionError
from loud.trim import drift, search


def linear_start(offset):
    return lambda trim: 0.300 + offset + (trim - 16) * LSB


@pytest.mark.parametrize("offset, expected", [(0.0, 16), (5.4 * LSB, 11), (-5.4 * LSB, 21), (-5.6 * LSB, 22), (0.4 * LSB, 16), (0.6 * LSB, 15)])
def test_search_finds_nearest_code(offset, expected):
    trim, start, measured = search(linear_start(offset), 0.300)
    assert trim == expected
    assert abs(start - 0.300) <= 0.5 * LSB + 1e-12
    assert len(measured) <= 7


def test_out_of_range_keeps_the_end_code():
    trim, start, _ = search(linear_start(20 * LSB), 0.300)
    assert trim == 0
    assert start > 0.300
    trim, _, _ = search(linear_start(-20 * LSB), 0.300)
    assert trim == 31


def test_falling_start_fails():
    with pytest.raises(ValueError):
        search(lambda trim: 0.300 - (trim - 16) * LSB, 0.300)


def test_failed_measurement_fails():
    with pytest.raises(ValueError):
        search(lambda trim: float("nan"), 0.300)


@pytest.mark.parametrize("starts", [{0: 0.2990, 27: 0.3000, 85: 0.3030}, {0: 0.3030, 27: 0.3000, 85: 0.2990}, {0: 0.3000, 27: 0.3030, 85: 0.2990}])
def test_drift_is_largest_less_smallest(starts):
    assert drift(starts) == pytest.approx(0.0040)


@pytest.mark.parametrize("starts", [{27: 0.300}, {}, {0: 0.300, 85: float("nan")}])
def test_drift_without_starts_fails(starts):
    with pytest.raises(ValueError):
        drift(starts)


@pytest.fixture
def stand_in(stand_in_bench):
    return stand_in_bench("trim_stand_in.sp", trim_register())


def stand_in_start(code, temp=27):
    """Start of the stand-in, worked by hand: rbase's conductance sets the weight of vbase."""
    lsb = 0.6 / 255
    base = (0.300 + (5.4 - 16) * lsb) * 765 / 734
    base_conductance = 734 / 1.6e6 / (1 + 1e-3 * (temp - 27))
    pins = sum(1.8 * (code >> bit & 1) * (1 << bit) / 1.6e6 for bit in range(5))
    return (base * base_conductance + pins) / (base_conductance + 31 / 1.6e6)


def test_register_sets_each_pin_from_its_bit(register_session):
    session = register_session("trim register alone", trim_register(), [f"trim{bit}" for bit in range(5)])
    session.run("op")
    assert [session.value(f"v(trim{bit})") for bit in range(5)] == pytest.approx([0, 0, 0, 0, 1.8], abs=1e-5)
    session.run("dc vtrim_step 0 31 1")
    for step, code in ((0, 0), (1, 1), (2, 3), (3, 2), (6, 5), (16, 24), (21, 31), (31, 16)):
        levels = [session.value(f"v(trim{bit})[{step}]") for bit in range(5)]
        assert levels == pytest.approx([1.8 * (code >> bit & 1) for bit in range(5)], abs=1e-5)


def test_search_on_the_stand_in(stand_in):
    table = stand_in.starts()
    assert table == pytest.approx([stand_in_start(code) for code in range(32)], abs=1e-7)
    assert table[16] == pytest.approx(0.300 + 5.4 * LSB, abs=1e-6)
    trim, start, measured = search(lambda code: table[code], 0.300)
    assert trim == 11
    assert start == pytest.approx(0.300 + 0.4 * LSB, abs=1e-6)
    assert measured[8] == pytest.approx(0.300 - 2.6 * LSB, abs=1e-6)
    assert stand_in.gmin == {"search": 0}


def test_drift_sweep_holds_the_trimmed_code(stand_in):
    stand_in.starts()
    starts = stand_in.drift_starts(11)
    first, last, step = DRIFT_SWEEP
    assert sorted(starts) == list(range(first, last + 1, step))
    for temp, level in starts.items():
        assert level == pytest.approx(stand_in_start(11, temp), abs=1e-7)
    # the lowest temperature lies at the low end, so a reversed sweep would show
    assert starts[0] < starts[85]
    assert stand_in.gmin == {"search": 0, "drift": 0}


def test_missing_sweep_output_fails(stand_in):
    with pytest.raises(SessionError):
        stand_in.sweep("search", "dc vtrim_step 0 3 1", list(range(32)))


def test_trim_deck_holds_the_trim_register(tmp_path):
    """The rest of the trim bench's deck is the gain bench's, tested with it."""
    deck = write_deck(tmp_path, "/header.spice", "/cells.spice").read_text()
    assert "vtrim_step trim_step 0 31\n" in deck
    assert deck.count("\nbtrim") == 5 and deck.count("\nrtrim") == 5


def test_gray_order_moves_one_bit_a_step_and_maps_back():
    codes = [binary_to_gray(step) for step in range(32)]
    assert sorted(codes) == list(range(32))
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(codes, codes[1:]))
    assert [gray_to_binary(code) for code in codes] == list(range(32))
    assert binary_to_gray(2) == 3 and gray_to_binary(24) == 16
