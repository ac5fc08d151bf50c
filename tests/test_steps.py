import numpy as np
import pytest

from loud.steps import sample, settle_errors, settling_time, step_errors

LSB = 0.6 / 255


def staircase(tau, steps=10, period=100e-9, delay=2e-9):
    """Ideal first-order staircase, one LSB a step, edges at k * period."""
    time = np.linspace(0, steps * period, steps * 2000 + 1)
    level = np.full_like(time, 0.3)
    for step in range(1, steps):
        edge = step * period + delay
        level += np.where(time > edge, LSB * (1 - np.exp(-np.clip(time - edge, 0, None) / tau)), 0.0)
    return time, level


def test_settle_error_of_first_order_step():
    tau = 15e-9
    time, level = staircase(tau)
    edges = 100e-9 * np.arange(1, 10)
    codes = np.arange(1, 10)
    levels = 0.3 + LSB * np.arange(10)
    errors = settle_errors(time, level, edges, edges + 100e-9, codes, levels, 60e-9, LSB)
    expected = -np.exp(-(60e-9 - 2e-9) / tau)
    assert errors[1:-1] == pytest.approx(expected, rel=0.02)


def test_a_step_that_rings_out_after_60_ns_is_caught():
    time, level = staircase(1e-9)
    edges = 100e-9 * np.arange(1, 10)
    levels = 0.3 + LSB * np.arange(10)
    # the fourth step is exact at 60 ns, then rises by 0.7 LSB at 80 ns
    level = level + np.where((time > 480e-9) & (time < 495e-9), 0.7 * LSB, 0.0)
    errors = settle_errors(time, level, edges, edges + 100e-9, np.arange(1, 10), levels, 60e-9, LSB)
    assert errors[3] == pytest.approx(0.7, abs=1e-3)
    assert np.abs(np.delete(errors, 3)).max() < 1e-3


def test_the_larger_error_of_a_window_wins_whatever_its_sign_or_order():
    time = np.linspace(0, 200e-9, 2001)
    for first, second in ((0.2, -0.6), (-0.6, 0.2), (0.6, -0.2)):
        level = 0.3 + LSB * np.where(time < 150e-9, np.where(time > 70e-9, first, 0.0), second)
        errors = settle_errors(time, level, [0.0], [195e-9], [0], [0.3], 60e-9, LSB)
        assert errors[0] == pytest.approx(first if abs(first) > abs(second) else second)


def test_the_window_ends_at_the_end_given():
    time, level = staircase(1e-9)
    edges = np.array([100e-9])
    levels = 0.3 + LSB * np.arange(10)
    # code 1 is exact until the next edge's step begins at 202 ns
    assert abs(settle_errors(time, level, edges, [200e-9], [1], levels, 60e-9, LSB)[0]) < 1e-3
    assert settle_errors(time, level, edges, [210e-9], [1], levels, 60e-9, LSB)[0] > 0.9


def test_a_window_that_closes_before_it_opens_fails():
    time, level = staircase(1e-9)
    with pytest.raises(ValueError):
        settle_errors(time, level, [100e-9], [150e-9], [1], np.zeros(10), 60e-9, LSB)


def test_a_window_past_the_waveform_fails():
    time, level = staircase(1e-9)
    with pytest.raises(ValueError):
        settle_errors(time, level, [950e-9], [1050e-9], [1], np.zeros(10), 60e-9, LSB)


def test_a_code_off_by_one_shows_as_one_lsb():
    time, level = staircase(1e-9)
    edges = 100e-9 * np.arange(1, 10)
    levels = 0.3 + LSB * np.arange(11)
    errors = settle_errors(time, level, edges, edges + 100e-9, np.arange(2, 11), levels, 60e-9, LSB)
    assert errors == pytest.approx(-1.0, abs=1e-3)


def test_step_errors_find_a_short_step():
    ramp = 0.3 + LSB * np.arange(20)
    ramp[10:] -= 0.2 * LSB
    errors = step_errors(ramp)
    mean = (19 - 0.2) / 19
    assert errors[9] == pytest.approx((1 - 0.2) / mean - 1)
    assert np.argmin(errors) == 9


def test_settling_time_of_exponential():
    time = np.linspace(0, 1e-6, 100001)
    signal = 0.3 + 0.6 * np.exp(-time / 50e-9)
    assert settling_time(time, signal, 0.0, 0.3, 0.5 * LSB) == pytest.approx(50e-9 * np.log(0.6 / (0.5 * LSB)), rel=1e-3)


def test_unsettled_signal_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        settling_time(time, 0.3 + 0.1 * np.exp(-time / 1e-6), 0.0, 0.3, LSB)


def test_instant_past_the_end_fails():
    with pytest.raises(ValueError):
        sample([0, 1e-9], [0, 1], [2e-9])


def test_missing_code_level_fails():
    time, level = staircase(1e-9)
    with pytest.raises(ValueError):
        settle_errors(time, level, [100e-9], [200e-9], [12], np.zeros(10), 60e-9, LSB)


def test_settling_time_ends_at_its_window():
    time = np.linspace(0, 1e-6, 10001)
    decay = 0.3 + 0.6 * np.exp(-time / 50e-9)
    signal = np.where(time < 500e-9, decay, 0.5)
    assert settling_time(time, signal, 0.0, 0.3, 0.5 * LSB, stop=450e-9) == pytest.approx(
        50e-9 * np.log(0.6 / (0.5 * LSB)), rel=1e-3)
    with pytest.raises(ValueError):
        settling_time(time, signal, 0.0, 0.3, 0.5 * LSB)
