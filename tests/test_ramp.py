from pathlib import Path

import numpy as np
import pytest

from loud import LSB
from loud.bench_ramp import (FIRST_EDGE, FIRST_STEP_EDGE, HOLD_CLOCKS, PERIOD, SECOND_RAMP_STEPS, TOP, Ramp,
                             gray_to_binary, judge_ramp, worst_step)
from loud.logic_power import total_power_w

CASES = Path(__file__).parent / "cases"


def test_gray_decode_of_every_code():
    binary = np.arange(256)
    gray = binary ^ (binary >> 1)
    assert np.array_equal(gray_to_binary(gray), binary)


def test_gray_decode_of_the_carry_to_128():
    assert list(gray_to_binary(np.array([0b01000000, 0b11000000]))) == [127, 128]


def test_the_ramp_starts_from_reset_with_the_hold():
    codes = Ramp(TOP).expected_codes()
    assert codes[:7] == [0, 0, 0, 0, 0, 0, 1]
    assert codes[FIRST_STEP_EDGE:FIRST_STEP_EDGE + TOP] == list(range(1, TOP + 1))


def test_the_whole_ramp_has_the_hold_and_second_ramp():
    codes = Ramp(TOP).expected_codes()
    top = codes.index(TOP)
    assert codes[top + 1] == TOP
    assert codes[top + 2:top + 2 + HOLD_CLOCKS] == [0] * HOLD_CLOCKS
    assert codes[top + 2 + HOLD_CLOCKS:] == list(range(1, SECOND_RAMP_STEPS + 1))


def test_run_is_low_at_exactly_one_edge_and_the_run_ends_after_the_second_ramp():
    ramp = Ramp(TOP)
    fall, rise, stop = ramp.timeline()
    codes = ramp.expected_codes()
    low = [index for index in range(len(codes)) if fall < ramp.edge_time(index) < rise]
    assert low == [codes.index(TOP) + 2]
    assert ramp.edge_time(len(codes) - 1) < stop <= ramp.edge_time(len(codes))


def test_a_shorter_ramp_stops_without_the_retrace():
    ramp = Ramp(25)
    fall, rise, stop = ramp.timeline()
    assert fall is None and rise is None
    assert ramp.expected_codes()[30] == 25 and ramp.edge_time(30) < stop <= ramp.edge_time(31)


LEVELS = 0.3 + np.arange(256) * LSB


def write_ramp(folder, ramp, errors=(), dvdd=1.8):
    """A ramp.txt as the bench writes it: the far end on each code's level from 20 ns after its edge.

    errors holds (code, lsb) pairs, each putting the far end that far off its level from 70 ns
    to 80 ns after that code's edge in the first ramp, inside the judged window.
    """
    codes = ramp.expected_codes()
    _, _, stop = ramp.timeline()
    time = np.arange(0.0, stop + 0.25e-9, 0.5e-9)
    index = np.clip(np.floor((time - FIRST_EDGE) / PERIOD).astype(int), -1, len(codes) - 1)
    code = np.where(index >= 0, np.array(codes)[np.maximum(index, 0)], 0)
    since = time - ramp.edge_time(np.maximum(index, 0))
    before = np.where(index >= 1, np.array(codes)[np.maximum(index - 1, 0)], 0)
    far = np.where((index >= 0) & (since < 20e-9), LEVELS[before], LEVELS[code])
    first_ramp = index < codes.index(TOP) + 1
    for wrong, lsb in errors:
        hit = first_ramp & (code == wrong) & (since >= 70e-9) & (since <= 80e-9)
        far = far + np.where(hit, lsb * LSB, 0.0)
    gray = code ^ (code >> 1)
    bits = [np.where((gray >> bit) & 1, dvdd, 0.0) for bit in range(8)]
    supply = np.full(time.size, -1e-3)
    columns = []
    for vector in [far, supply] + bits:
        columns += [time, vector]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "ramp.txt", np.column_stack(columns))


def test_a_clean_ramp_judges_every_step_with_no_error(tmp_path):
    ramp = Ramp(TOP)
    write_ramp(tmp_path, ramp)
    judged = judge_ramp(tmp_path, ramp, LEVELS, 1.8)
    assert len(judged.errors) == TOP + SECOND_RAMP_STEPS + 2
    assert max(abs(value) for value in judged.errors.values()) < 1e-6
    assert judged.retrace_settle == pytest.approx(20e-9, abs=1e-9)
    assert 1e3 * 1.8 * judged.charge / judged.span == pytest.approx(1.8, rel=1e-3)


@pytest.mark.parametrize("code, lsb", [(100, 0.3), (100, -0.3), (7, 0.6)])
def test_an_error_after_60_ns_is_judged_with_its_sign_on_its_code(tmp_path, code, lsb):
    ramp = Ramp(TOP)
    write_ramp(tmp_path, ramp, errors=[(code, lsb)])
    judged = judge_ramp(tmp_path, ramp, LEVELS, 1.8)
    assert worst_step(judged.errors) == (code, pytest.approx(lsb, abs=1e-6))
    assert judged.errors[("second", 7)] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("errors, worst", [([(50, 0.2), (200, -0.4)], (200, -0.4)),
                                           ([(50, -0.4), (200, 0.2)], (50, -0.4))])
def test_the_worst_step_is_the_larger_error_in_either_order(tmp_path, errors, worst):
    ramp = Ramp(TOP)
    write_ramp(tmp_path, ramp, errors=errors)
    code, value = worst_step(judge_ramp(tmp_path, ramp, LEVELS, 1.8).errors)
    assert code == worst[0] and value == pytest.approx(worst[1], abs=1e-6)


def test_a_ramp_cut_short_fails(tmp_path):
    ramp = Ramp(TOP)
    write_ramp(tmp_path, ramp)
    lines = (tmp_path / "ramp.txt").read_text().splitlines()
    (tmp_path / "ramp.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(SystemExit):
        judge_ramp(tmp_path, ramp, LEVELS, 1.8)


def test_a_missing_ramp_fails(tmp_path):
    with pytest.raises(ValueError):
        judge_ramp(tmp_path, Ramp(TOP), LEVELS, 1.8)


def test_power_total_is_read():
    assert total_power_w((CASES / "sta_power_report.txt").read_text()) == pytest.approx(1.42e-4)


def test_power_report_without_total_fails():
    text = (CASES / "sta_power_report.txt").read_text().replace("Total ", "Summed ")
    with pytest.raises(ValueError):
        total_power_w(text)


def test_garbled_power_total_fails():
    text = (CASES / "sta_power_report.txt").read_text().replace("1.42e-04", "1.4x-04")
    with pytest.raises(ValueError):
        total_power_w(text)
