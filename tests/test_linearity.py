import numpy as np
import pytest

from loud.linearity import endpoint_fit, worst


def test_bow_has_known_inl():
    codes = np.arange(256)
    lsb = 0.6 / 255
    bow = 0.4 * lsb * 4 * codes * (255 - codes) / 255**2
    _, inl, dnl = endpoint_fit(0.3 + lsb * codes + bow)
    assert worst(inl) == pytest.approx(0.4, abs=1e-3)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)
    assert abs(worst(dnl)) < 0.01


def test_one_wide_step_has_known_dnl():
    levels = np.arange(256, dtype=float)
    levels[128:] += 0.3
    lsb, inl, dnl = endpoint_fit(levels)
    assert lsb == pytest.approx(255.3 / 255)
    assert dnl[127] == pytest.approx(1.3 / lsb - 1)
    assert np.argmax(dnl) == 127


def test_sign_of_error_is_kept():
    levels = np.arange(16, dtype=float)
    levels[5] -= 0.25
    _, inl, _ = endpoint_fit(levels)
    assert worst(inl) == pytest.approx(-0.25)


@pytest.mark.parametrize("first, second", [(0.2, -0.3), (-0.3, 0.2)])
def test_worst_picks_larger_magnitude_in_either_order(first, second):
    assert worst([first, 0.0, second]) == -0.3


@pytest.mark.parametrize("levels", [[], [0.1, 0.2], [0.3, 0.2, 0.1], [0.1, np.nan, 0.3], [[0.1, 0.2, 0.3]]])
def test_bad_curves_fail(levels):
    with pytest.raises(ValueError):
        endpoint_fit(levels)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


def test_every_eighth_code_has_known_inl():
    codes = np.array(list(range(0, 256, 8)) + [255])
    lsb = 0.6 / 255
    levels = 0.3 + lsb * codes
    levels[codes == 128] += 0.2 * lsb
    fitted, inl, dnl = endpoint_fit(levels, codes)
    assert fitted == pytest.approx(lsb)
    assert worst(inl) == pytest.approx(0.2)
    assert codes[np.argmax(inl)] == 128
    assert dnl[15] == pytest.approx(0.2) and dnl[16] == pytest.approx(-0.2)


def test_sparse_codes_are_not_taken_as_consecutive():
    codes = np.array([0, 8, 16, 255])
    _, inl, _ = endpoint_fit(0.3 + 0.001 * codes, codes)
    assert np.max(np.abs(inl)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("codes", [[0, 8, 16], [0, 16, 8, 255], [0.0, 8.0, 16.0, 255.0], [0, 8, 8, 255]])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        endpoint_fit([0.3, 0.31, 0.32, 0.9], codes)
