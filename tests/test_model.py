from pathlib import Path

import numpy as np
import pytest

from loud import CODES, LSB
from loud.bench_model import (DIVIDER_PARTS, mismatch_header, parameters_from, read_blocks, read_buffer_samples,
                              read_currents, read_divider_shares, read_log_values, read_noise, sigma_of,
                              sigma_of_divider)
from loud.linearity import endpoint_fit
from loud.model import (Curve, Errors, Noise, Parameters, agreement, dac_levels, gain_devices, gain_range_pct,
                        gain_steps_pct, inl, instance_errors, instances, levels, noise_parts, reference_current,
                        reference_units, spans, total_noise, trim_units, weights, worst_step, yield_pct)

CASES = Path(__file__).parent / "cases" / "model"
CODE = np.arange(CODES)
GAIN = np.arange(32)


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


@pytest.mark.parametrize("gain, units", [(0, 14 + 17 / 32), (15, 15.0), (16, 15 + 1 / 32), (31, 15.5)])
def test_reference_holds_its_fractions(gain, units):
    assert reference_units(gain) == units
    assert gain_devices(gain).sum() == 17 + gain
    assert reference_current(gain, Errors.none()) == pytest.approx(units, rel=1e-15)


def test_gain_groups_are_binary_and_the_last_16_go_to_vss():
    assert list(np.nonzero(gain_devices(0))[0]) == list(range(17))
    assert list(np.nonzero(gain_devices(2))[0]) == list(range(17)) + [18, 19]
    assert list(np.nonzero(gain_devices(16))[0]) == list(range(17)) + list(range(32, 48))
    assert not gain_devices(31)[48:].any()


@pytest.mark.parametrize("gain, trim", [(0, 16), (15, 16), (31, 16), (0, 0), (31, 31)])
def test_gain_scales_every_level(gain, trim):
    far = levels(Parameters(), trim, gain)
    assert far == pytest.approx((112 + trim + CODE) * 0.6 * 480 / (255 * (465 + gain)), rel=1e-12)


@pytest.mark.parametrize("gain, span", [(0, 288 / 465), (15, 0.6), (31, 288 / 496)])
def test_ideal_span_against_gain(gain, span):
    assert spans(Parameters())[gain] == pytest.approx(span, rel=1e-9)


def test_ideal_gain_steps_and_range():
    steps = gain_steps_pct(spans(Parameters()))
    # span(g) = 0.6 * 480 / (465 + g), so a step is 480 / ((465 + g)(466 + g)) of span(15)
    expected = 100 * 480 / ((465 + GAIN[:-1]) * (466 + GAIN[:-1]))
    assert steps == pytest.approx(expected, rel=1e-9)
    assert steps[0] == pytest.approx(0.22151, rel=1e-4)
    assert steps[-1] == pytest.approx(0.19550, rel=1e-4)
    assert worst_step(steps) == pytest.approx(steps[0], rel=1e-12)
    # 15/465 and 16/496 are both 1/31
    assert gain_range_pct(spans(Parameters())) == pytest.approx(100 / 31, rel=1e-9)


def test_source_error_moves_the_fractions_alone():
    errors = Errors.none()
    errors.sources[0] = 0.04
    for gain in (0, 15, 31):
        reference = 14 + 2.04 * (17 + gain) / 64
        assert spans(Parameters(), errors=errors)[gain] == pytest.approx(0.6 * 255 / (17 * reference), rel=1e-12)


def test_one_divider_share_error_makes_a_known_step():
    # the group of 1 carries 10 % more than its neighbours
    errors = Errors.none()
    errors.divider[17] = 0.1
    span = spans(Parameters(), errors=errors)
    reference = 14 + 2 * np.array([17, 18.1, 19, 20.1, 21]) / 64.1
    expected = 0.6 * 255 / (17 * reference)
    assert span[:5] == pytest.approx(expected, rel=1e-12)
    # the steps that turn the group of 1 on are 1.1 devices, those that turn it off 0.9
    ideal = gain_steps_pct(spans(Parameters()))
    assert gain_steps_pct(span)[:4] / ideal[:4] == pytest.approx([1.1, 0.9, 1.1, 0.9], rel=2e-3)


def test_a_gain_group_exchanged_breaks_monotonicity():
    # groups 1 and 2 carrying each other's share: g = 1 gives 2 devices, g = 2 gives 1
    errors = Errors.none()
    errors.divider[17] = 1.0
    errors.divider[18:20] = -0.5
    steps = gain_steps_pct(spans(Parameters(), errors=errors))
    assert steps[1] < 0
    assert worst_step(steps) == pytest.approx(steps[1], rel=1e-12)


def test_errors_draw_each_sigma():
    errors = Errors.draw(0.0, 0.05, 400, np.random.default_rng(2))
    assert errors.sources.shape == (400, 2) and errors.divider.shape == (400, 64)
    assert not errors.sources.any() and not errors.reference.any()
    assert np.std(errors.divider) == pytest.approx(0.05, rel=0.05)
    errors = Errors.draw(0.01, 0.0, 400, np.random.default_rng(2))
    assert np.std(errors.sources) == pytest.approx(0.01, rel=0.1) and not errors.divider.any()


def test_divider_mismatch_spreads_the_steps_of_instances():
    parameters = Parameters(sigma_divider=0.02)
    errors, buffers = instance_errors(parameters, 200, 4)
    steps = gain_steps_pct(spans(parameters, errors=errors, buffers=buffers))
    assert steps.shape == (200, 31)
    # the step from 15 to 16 swaps 15 devices for 16, so its spread is near sqrt(31) devices' sigma
    ideal = 100 * 480 / (480 * 481)
    assert np.std(steps[:, 15]) / ideal == pytest.approx(0.02 * np.sqrt(31), rel=0.2)
    assert np.std(steps[:, 0]) / ideal == pytest.approx(0.02, rel=0.3)


@pytest.mark.parametrize("gain", [-1, 32, np.nan, 2.5, True, "15"])
def test_garbled_gain_fails(gain):
    with pytest.raises(ValueError):
        levels(Parameters(), gain=gain)
    with pytest.raises(ValueError):
        reference_units(gain)


def test_garbled_spans_fail():
    span = spans(Parameters())
    with pytest.raises(ValueError):
        gain_steps_pct(span[:-1])
    span[7] = np.nan
    with pytest.raises(ValueError):
        gain_steps_pct(span)
    with pytest.raises(ValueError):
        gain_range_pct(span)
    with pytest.raises(ValueError):
        worst_step([0.2, np.nan])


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


def test_reference_and_source_errors_scale_every_level():
    errors = Errors.none()
    errors.reference[:] = 0.02
    errors.sources[:] = 0.02
    far = levels(Parameters(), errors=errors)
    assert far == pytest.approx((128 + CODE) * 0.6 / 255 / 1.02, rel=1e-12)


def test_weights_of_many_instances():
    errors = Errors.draw(0.0, 0.0, 3, np.random.default_rng(1))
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
    errors = Errors.draw(0.0, 0.0, 3, np.random.default_rng(1))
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


def test_divider_shares():
    shares = read_divider_shares(CASES / "dividers.txt", 2)
    assert shares[0] == pytest.approx(np.array([17, 1, 2, 4, 8, 16, 16]) / 64, rel=1e-6)
    # the second divider's group of 1 carries 10 % more than the rest
    assert shares[1] == pytest.approx(np.array([17, 1.1, 2, 4, 8, 16, 16]) / 64.1, rel=1e-6)
    with pytest.raises(ValueError):
        read_divider_shares(CASES / "dividers.txt", 3)
    with pytest.raises(ValueError):
        read_divider_shares(CASES / "dividers_reversed.txt", 2)


@pytest.mark.parametrize("sigma", [0.005, 0.02])
def test_sigma_of_divider_recovers_a_drawn_sigma(sigma):
    shares_of_devices = 1 + sigma * np.random.default_rng(3).standard_normal((400, 64))
    edges = np.cumsum((0,) + DIVIDER_PARTS)
    parts = np.stack([shares_of_devices[:, low:high].sum(axis=1) for low, high in zip(edges[:-1], edges[1:])], axis=1)
    shares = parts / shares_of_devices.sum(axis=1, keepdims=True)
    assert sigma_of_divider(shares) == pytest.approx(sigma, rel=0.05)
    # a shift common to every divider is not mismatch
    assert sigma_of_divider(shares * [1.01, 1, 1, 1, 1, 1, 0.99]) == pytest.approx(sigma, rel=0.05)
    with pytest.raises(ValueError):
        sigma_of_divider(shares[:1])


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
