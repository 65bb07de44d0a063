import numpy as np
import pytest

from locfa import model

COMPARATOR = model.Comparator(gains=(3.0, 1.5, 1.2), taus=(100e-12, 60e-12, 75e-12), resolve=0.1,
                              noise=300e-6, bandwidth=1.6e9, offset_sigma=3e-3)


def converter(taps=None, skew=None, comparator=COMPARATOR, ramp_shift=None):
    return model.Converter(taps=model.IDEAL_TAPS.copy() if taps is None else taps,
                           skew=np.zeros(model.COMPARATORS) if skew is None else skew,
                           comparator=comparator, ramp_shift=ramp_shift)


def with_fields(**changes):
    fields = dict(vars(COMPARATOR))
    fields.update(changes)
    return model.Comparator(**fields)


def test_ramp_thresholds_add_the_shift_of_each_parity():
    shift = np.vstack([np.full(17, 1e-3), np.linspace(0, 2e-3, 17)])
    found = model.ramp_thresholds(converter(ramp_shift=shift), 2.8e6)
    assert found.shape == (2, 17)
    assert found[0] - model.IDEAL_TAPS == pytest.approx(np.full(17, 1e-3))
    assert found[1, 16] - model.IDEAL_TAPS[16] == pytest.approx(2e-3)
    assert found[1, 0] - model.IDEAL_TAPS[0] == pytest.approx(0, abs=1e-12)


def test_a_late_comparator_flips_lower_on_a_rising_ramp():
    skew = np.zeros(model.COMPARATORS)
    skew[3], skew[9] = 10e-12, -10e-12
    moved = model.ramp_thresholds(converter(skew=skew), 1e9) - model.ramp_thresholds(converter(), 1e9)
    assert moved[:, 3] == pytest.approx(-10e-3)
    assert moved[:, 9] == pytest.approx(10e-3)


def test_an_offset_moves_its_threshold_with_its_sign():
    offsets = np.zeros(model.COMPARATORS)
    offsets[5] = 4e-3
    shifted = model.ramp_thresholds(converter(), 0.0, offsets)[0]
    assert shifted[5] - model.IDEAL_TAPS[5] == pytest.approx(4e-3)
    assert np.delete(shifted - model.IDEAL_TAPS, 5) == pytest.approx(0, abs=1e-12)


def test_ladder_draw_holds_the_sensed_ends_and_spreads_the_middle_most():
    draws = np.array([model.ladder_draw(0.01, np.random.default_rng(seed)) for seed in range(400)])
    assert draws[:, [0, 16]] == pytest.approx(0, abs=1e-15)
    spread = draws.std(axis=0)
    # a bridge of 32 halves: the middle tap moves by 0.32 V x 0.01 x sqrt(16 x 16 / 32) / 32
    assert spread[8] == pytest.approx(0.32 * 0.01 * np.sqrt(8) / 32, rel=0.15)
    assert spread[8] > 2 * spread[1]
    assert model.ladder_draw(0.0, np.random.default_rng(1)) == pytest.approx(0, abs=1e-15)


def test_window_from_gains_and_time_constants():
    expected = 0.1 / (3.0 * 1.5 * 1.2 * np.exp(1e-9 / 100e-12 + 1e-9 / 60e-12))
    assert model.window(COMPARATOR) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("taus, ratio", [((200e-12, 60e-12, 75e-12), np.exp(5)),
                                         ((100e-12, 120e-12, 75e-12), np.exp(1e-9 / 60e-12 - 1e-9 / 120e-12)),
                                         ((100e-12, 60e-12, 150e-12), 1.0)])
def test_a_slower_latch_widens_the_window(taus, ratio):
    # L3's own regeneration is in the start that it must reach, not in the window's growth
    assert model.window(with_fields(taus=taus)) / model.window(COMPARATOR) == pytest.approx(ratio, rel=1e-9)


def test_sine_density_integrates_to_one():
    amplitude, centre, _ = model.sine()
    levels = np.linspace(centre - amplitude, centre + amplitude, 200001)[1:-1]
    area = np.trapezoid(model.sine_density(levels, amplitude, centre), levels)
    assert area == pytest.approx(1.0, abs=0.01)
    assert model.sine_density(centre, amplitude, centre) == pytest.approx(1 / (np.pi * amplitude))
    assert model.sine_density(centre + 2 * amplitude, amplitude, centre) == 0


def test_unresolved_rate_sums_the_windows_of_the_thresholds_inside_the_sine():
    amplitude, centre, _ = model.sine()
    width = model.window(COMPARATOR)
    expected = sum(2 * width * model.sine_density(tap, amplitude, centre) for tap in model.IDEAL_TAPS)
    assert model.unresolved_rate(converter()) == pytest.approx(expected, rel=1e-9)
    # the end taps lie outside a sine 0.5 dB below full scale
    assert model.sine_density(model.IDEAL_TAPS[[0, 16]], amplitude, centre) == pytest.approx(0)


def test_ideal_converter_reaches_the_quantisation_limit():
    ideal = converter(comparator=with_fields(noise=1e-9))
    levels, reference = model.sine_record(ideal, np.zeros(model.COMPARATORS), np.random.default_rng(1))
    # 6.02 N + 1.76 dB, less the 0.5 dB below full scale
    assert model.sndr_db(levels) == pytest.approx(25.8 - 0.5, abs=0.8)
    assert np.max(np.abs(levels - reference)) <= 1


def test_offsets_cost_sndr():
    ideal = converter(comparator=with_fields(noise=1e-9))
    rng = np.random.default_rng(3)
    offsets = rng.normal(0, 8e-3, model.COMPARATORS)
    clean, _ = model.sine_record(ideal, np.zeros(model.COMPARATORS), np.random.default_rng(1))
    drawn, _ = model.sine_record(ideal, offsets, np.random.default_rng(1))
    assert model.sndr_db(drawn) < model.sndr_db(clean) - 1


def test_sndr_refuses_a_flat_record():
    with pytest.raises(ValueError):
        model.sndr_db(np.full(model.SINE_POINTS, 7))


def test_ideal_linearity_is_zero():
    dnl, inl = model.linearity(converter(), np.zeros(model.COMPARATORS))
    assert dnl == pytest.approx(0, abs=0.01)
    assert inl == pytest.approx(0, abs=0.01)


def test_an_offset_shows_in_inl_with_its_size():
    offsets = np.zeros(model.COMPARATORS)
    offsets[8] = 5e-3
    dnl, inl = model.linearity(converter(), offsets)
    assert inl == pytest.approx(0.25, abs=0.01)
    assert dnl == pytest.approx(0.25, abs=0.01)


def test_a_stuck_comparator_costs_exactly_one_code():
    offsets = np.zeros(model.COMPARATORS)
    offsets[6] = -1.0
    vin, levels = model.ramp_levels(converter(), offsets, majority=True)
    missing = [level for level in range(-1, 17) if not np.any(levels == level)]
    # at level 4 the majority fills comparator 5 from its neighbours
    assert missing == [4]


def test_swapped_thresholds_stay_monotonic_with_the_correction():
    offsets = np.zeros(model.COMPARATORS)
    offsets[7], offsets[8] = 0.03, -0.03
    _, levels = model.ramp_levels(converter(), offsets, majority=True)
    assert np.all(np.diff(levels) >= 0)


def test_a_known_bubble_costs_nothing_with_the_correction_only():
    bits = np.array([1, 1, 1, 1, 1, 1, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0])
    assert model.read_out(bits, majority=True) == 9
    assert model.read_out(bits, majority=False) != 9


def test_statistics_are_repeatable_and_give_every_figure():
    first = model.statistics(converter(), draws=2, seed=5)
    second = model.statistics(converter(), draws=2, seed=5)
    for key, values in first.items():
        assert values.shape == (2,)
        assert values == pytest.approx(second[key])
    assert np.all(first["sndr"] > 20)
