from pathlib import Path

import numpy as np
import pytest

from loud import CODES, LSB
from loud.bench_model import (mismatch_header, parameters_from, read_blocks, read_buffer_samples, read_currents,
                              read_log_values, read_noise, sigma_of)
from loud.linearity import endpoint_fit
from loud.model import (Curve, Errors, Noise, Parameters, agreement, dac_levels, inl, instances, levels, noise_parts,
                        total_noise, trim_units, weights, yield_pct)

CASES = Path(__file__).parent / "cases" / "model"
CODE = np.arange(CODES)


def test_ideal_parameters_give_the_ratio():
    far = levels(Parameters())
    assert far == pytest.approx((112 + 16 + CODE) * 0.6 / 255, abs=1e-12)
    assert far[0] == pytest.approx((112 + 16) * 0.6 / 255, abs=1e-12)
    assert np.max(np.abs(inl(far))) < 1e-9


@pytest.mark.parametrize("trim", [0, 5, 16, 31])
def test_trim_adds_units(trim):
    assert trim_units(trim).sum() == trim
    assert levels(Parameters(), trim)[0] == pytest.approx((112 + trim) * 0.6 / 255, abs=1e-12)


def test_trim_groups_are_binary():
    assert list(np.nonzero(trim_units(2))[0]) == [1, 2]
    assert list(np.nonzero(trim_units(16))[0]) == list(range(15, 31))
    with pytest.raises(ValueError):
        trim_units(32)


def test_output_resistance_gives_its_bow():
    # I(V) = Iu (1 - (V - V0) / (Iu Rout)) solves V = a N (1 + g V0) / (1 + a N g) with g = 1 / (Iu Rout)
    current, resistance, reference_level = 1.5e-6, 2e8, 0.6
    conductance = 1 / (current * resistance)
    unit = Curve([0.0, 2.0], [1 + conductance * reference_level, 1 - conductance * (2.0 - reference_level)])
    far = levels(Parameters(unit=unit))
    step = 0.6 / 255 * (128 + CODE)
    expected = step * (1 + conductance * reference_level) / (1 + step * conductance)
    assert far == pytest.approx(expected, rel=1e-12)
    bow = endpoint_fit(expected)[1]
    assert inl(far) == pytest.approx(bow, abs=1e-9)
    # the bow peaks mid-range at about g * span ** 2 / 4, 0.13 LSB at 200 Mohm
    assert bow.max() == pytest.approx(conductance * 0.6 ** 2 / 4 / LSB, rel=0.02)
    assert np.argmax(bow) in range(120, 136)


def test_buffer_offset_moves_the_start_but_not_the_inl():
    ideal = levels(Parameters())
    shifted = levels(Parameters(buffer=Curve.constant(2e-3)))
    assert shifted[0] - ideal[0] == pytest.approx(2e-3, abs=1e-12)
    assert np.max(np.abs(inl(shifted))) < 1e-9


def test_buffer_gain_error_scales_the_span():
    # out = in + offset(in), with offset = -0.01 (in - 0.3): gain 0.99 about 0.3 V
    buffer = Curve([0.0, 2.0], [0.003, 0.003 - 0.02])
    far = levels(Parameters(buffer=buffer))
    ideal = levels(Parameters())
    assert far[-1] - far[0] == pytest.approx(0.99 * (ideal[-1] - ideal[0]), rel=1e-12)
    assert np.max(np.abs(inl(far))) < 1e-9


def test_loop_offset_scales_the_level():
    far = levels(Parameters(loop_offset=6e-3))
    assert far == pytest.approx((128 + CODE) * 0.606 / 255, rel=1e-12)


def test_ratio_against_level_is_solved():
    # a load that rises 1 % a volt, the unit ideal
    ratio = Curve([0.0, 2.0], [1.0, 1.02])
    dac = dac_levels(Parameters(ratio=ratio))
    ideal = (128 + CODE) * 0.6 / 255
    assert dac == pytest.approx(ideal * (1 + 0.01 * dac), rel=1e-12)


def test_one_unit_error_makes_a_known_step():
    errors = Errors.none()
    errors.ramp[99] = 0.1
    far = levels(Parameters(), errors=errors)
    steps = np.diff(far) / (0.6 / 255)
    assert steps[99] == pytest.approx(1.1, rel=1e-9)
    assert np.delete(steps, 99) == pytest.approx(1.0, rel=1e-9)


def test_reference_error_scales_every_level():
    errors = Errors.none()
    errors.reference[:] = 0.02
    far = levels(Parameters(), errors=errors)
    assert far == pytest.approx((128 + CODE) * 0.6 / 255 / 1.02, rel=1e-12)


def test_weights_of_many_instances():
    errors = Errors.draw(0.0, 3, np.random.default_rng(1))
    assert weights(16, errors).shape == (3, CODES)
    assert weights(16, errors)[:, 0] == pytest.approx([128] * 3)


def test_level_outside_a_curve_fails():
    with pytest.raises(ValueError):
        levels(Parameters(buffer=Curve([0.4, 0.9], [0.0, 0.0])))


@pytest.mark.parametrize("levels_, values", [([0.3], [1.0]), ([0.3, 0.3], [1.0, 1.0]), ([0.3, 0.9], [1.0, np.nan])])
def test_bad_curves_fail(levels_, values):
    with pytest.raises(ValueError):
        Curve(levels_, values)


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_picks_the_worst_code_in_both_signs(sign):
    transistor = np.zeros(CODES)
    model = np.zeros(CODES)
    model[40] = 0.05 * sign
    model[200] = -0.12 * sign
    transistor[90] = 0.08 * sign
    difference, code = agreement(model, transistor)
    assert (difference, code) == (pytest.approx(-0.12 * sign), 200)
    transistor[200] = -0.3 * sign
    difference, code = agreement(model, transistor)
    assert (difference, code) == (pytest.approx(0.18 * sign), 200)


def test_agreement_needs_every_code():
    with pytest.raises(ValueError):
        agreement(np.zeros(CODES), np.zeros(CODES - 1))
    broken = np.zeros(CODES)
    broken[7] = np.nan
    with pytest.raises(ValueError):
        agreement(broken, np.zeros(CODES))


def test_yield_counts_a_known_set():
    instance_inl = np.zeros((8, CODES))
    instance_inl[1, 50] = 0.51
    instance_inl[4, 10] = -0.6
    instance_inl[6, 99] = 0.5
    instance_inl[7, 3] = -0.49
    assert yield_pct(instance_inl) == pytest.approx(75.0)
    with pytest.raises(ValueError):
        yield_pct(np.full((2, CODES), np.nan))


def test_yield_falls_with_sigma():
    low = instances(Parameters(sigma_unit=0.007), 200, 5)
    high = instances(Parameters(sigma_unit=0.06), 200, 5)
    assert yield_pct(low) == 100.0
    assert yield_pct(high) < 30.0
    # a fixed seed repeats
    assert instances(Parameters(sigma_unit=0.007), 20, 5) == pytest.approx(low[:20])


def test_instances_take_the_buffer_samples_in_turn():
    # a bow of 0.6 LSB in every second buffer sample
    bowed = Curve(np.linspace(0.2, 1.0, 81), 0.6 * LSB * (1 - ((np.linspace(0.2, 1.0, 81) - 0.601) / 0.3) ** 2))
    flat = Curve.constant(1e-3)
    instance_inl = instances(Parameters(buffer_samples=[flat, bowed]), 10, 3)
    assert yield_pct(instance_inl) == pytest.approx(50.0)
    assert np.max(np.abs(instance_inl[1::2]), axis=1) == pytest.approx([0.6] * 5, rel=0.01)
    assert np.max(np.abs(instance_inl[0::2])) < 1e-9


def test_buffer_curves_must_match_the_instances():
    errors = Errors.draw(0.0, 3, np.random.default_rng(1))
    with pytest.raises(ValueError):
        levels(Parameters(), errors=errors, buffers=[Curve.constant(0.0)] * 2)


def test_noise_parts_add_in_power():
    frequency = np.array([1e3, 1e9])
    # 1 pA and 1 fA per root hertz into 3 kohm, over about 1 GHz, beside 4 uV of buffer noise
    noise = Noise(frequency, np.full(2, 3e3), {"units": np.full(2, 1e-12), "vtoi": np.full(2, 1e-15)},
                  {"buffer": 4e-6, "vtoi": 1e-6})
    parts = noise_parts(noise)
    band = np.sqrt(1e9 - 1e3)
    assert parts["units"] == pytest.approx(3e-9 * band, rel=1e-9)
    assert parts["vtoi"] == pytest.approx(np.hypot(3e-12 * band, 1e-6), rel=1e-9)
    assert parts["buffer"] == pytest.approx(4e-6, rel=1e-9)
    assert total_noise(noise) == pytest.approx(np.sqrt(9e-18 * band ** 2 + 9e-24 * band ** 2 + 17e-12), rel=1e-9)


def test_noise_parts_must_share_a_grid():
    with pytest.raises(ValueError):
        Noise(np.array([1e3, 1e9]), np.full(2, 1.0), {"units": np.full(3, 1e-12)}, {})
    with pytest.raises(ValueError):
        noise_parts(Noise(np.array([1e3, 1e9]), np.full(2, 1.0), {}, {"buffer": np.nan}))


def test_sigma_of_known_currents():
    assert sigma_of([0.99, 1.01]) == pytest.approx(np.sqrt(2e-4), rel=1e-9)


def test_header_gets_mismatch_and_a_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 27\n")
    text = mismatch_header(header, tmp_path, seed=3).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=3\n" in text and "seed=1" not in text


def test_header_without_the_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.temp 27\n")
    with pytest.raises(ValueError):
        mismatch_header(header, tmp_path)


def test_blocks_give_parameters():
    operating_point, unit_sweep, buffer_sweep = read_blocks(CASES / "blocks")
    parameters = parameters_from(operating_point, unit_sweep, buffer_sweep, 0.007)
    assert parameters.loop_offset == pytest.approx(-2e-4)
    # 17 segments of 1.6 kohm against a bias segment of 0.5998 V / 22.5 uA
    assert parameters.ratio(0.6) == pytest.approx(17 * 1600 / (0.5998 / 22.5e-6), rel=1e-9)
    assert parameters.unit(0.6) == pytest.approx(1.5e-6 / 1.5e-6)
    assert parameters.unit(1.0) == pytest.approx(1.4e-6 / 1.5e-6)
    assert parameters.buffer(0.5) == pytest.approx(1e-4)
    ratio = 17 * 1600 / (0.5998 / 22.5e-6)
    assert levels(parameters)[0] == pytest.approx(128 * 0.5998 / 255 * ratio + 1e-4, rel=1e-9)


@pytest.mark.parametrize("folder", ["blocks_no_point", "blocks_garbled", "blocks_missing", "blocks_twice"])
def test_bad_blocks_fail(folder):
    with pytest.raises(ValueError):
        operating_point, unit_sweep, buffer_sweep = read_blocks(CASES / folder)
        parameters_from(operating_point, unit_sweep, buffer_sweep, 0.007)


def test_a_block_without_current_fails():
    with pytest.raises(ValueError):
        parameters_from(*read_blocks(CASES / "blocks_no_current"), 0.007)


def test_currents_of_cells():
    currents = read_currents(CASES / "cells.txt", 3)
    assert currents == pytest.approx([1.5e-6, 1.49e-6, 1.51e-6])
    with pytest.raises(ValueError):
        read_currents(CASES / "cells.txt", 4)
    with pytest.raises(ValueError):
        read_currents(CASES / "cells_reversed.txt", 3)


def test_buffer_samples():
    samples = read_buffer_samples(CASES / "buffers.txt", 2)
    assert samples[0](0.5) == pytest.approx(1e-4)
    assert samples[1](0.28) == pytest.approx(-2e-4)
    assert samples[1](0.96) == pytest.approx(3e-4)
    with pytest.raises(ValueError):
        read_buffer_samples(CASES / "buffers.txt", 3)
    with pytest.raises(ValueError):
        read_buffer_samples(CASES / "buffers_two_scales.txt", 2)


def test_log_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rbias_v = 0.5998\nvref_v = 0.6\nvref_vx = 3\n")
    assert read_log_values(log, ["rbias_v", "vref_v"]) == {"rbias_v": 0.5998, "vref_v": 0.6}
    log.write_text("rbias_v = nan\n")
    with pytest.raises(ValueError):
        read_log_values(log, ["rbias_v"])
    with pytest.raises(ValueError):
        read_log_values(tmp_path / "none.log", ["rbias_v"])


def test_noise_blocks():
    noise = read_noise(CASES / "noise", CASES / "noise", CASES / "noise")
    assert noise.frequency[0] == 1e3
    # the array's 2 pA at 1 kHz less the units' own 1 pA
    assert noise.currents["vtoi"][0] == pytest.approx(np.sqrt(3) * 1e-12)
    assert noise.currents["units"][0] == pytest.approx(1e-12)
    assert noise.output["buffer"] == pytest.approx(5e-5)


@pytest.mark.parametrize("folder", ["noise_other_grid", "noise_missing"])
def test_bad_noise_blocks_fail(folder):
    with pytest.raises(ValueError):
        read_noise(CASES / "noise", CASES / folder, CASES / folder)
