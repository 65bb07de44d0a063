import numpy as np
import pytest

from locfa import thresholds as th
from locfa.records import RecordError
from printed import figures
from recordgen import LATCH_TAU, ideal_thresholds, ramp_record, write_wrdata

OFFSETS = 0.004 * np.sin(1.7 * np.arange(17) + 0.3)


def estimate(thresholds_v, **options):
    return th.parity_thresholds(*th.extract(ramp_record(thresholds_v, cycles=140, hold_cycles=6, **options)))


def test_known_thresholds_are_recovered_on_both_parities():
    true = ideal_thresholds() + OFFSETS
    found, fallbacks = estimate(true)
    assert fallbacks == 0
    assert np.max(np.abs(found - true[None, :])) < 1e-5


@pytest.mark.parametrize("delay", [20e-12, 0.9e-9])
def test_decisions_are_read_before_the_rising_edge_that_replaces_them(delay):
    true = ideal_thresholds() + OFFSETS
    found, fallbacks = estimate(true, decision_delay=delay)
    assert fallbacks == 0
    assert np.max(np.abs(found - true[None, :])) < 1e-5


def test_latch_that_saturates_as_tanh_is_read_within_a_tenth_of_a_millivolt():
    true = ideal_thresholds() + OFFSETS
    found, fallbacks = estimate(true, latch="tanh")
    assert fallbacks == 0
    assert np.max(np.abs(found - true[None, :])) < 1e-4


def test_decision_bracket_alone_is_coarser():
    true = ideal_thresholds() + OFFSETS
    vin, decisions, _ = th.extract(ramp_record(true, cycles=140, hold_cycles=6))
    middles, _ = th.parity_thresholds(vin, decisions, np.zeros(decisions.shape))
    assert np.max(np.abs(middles - true[None, :])) > 1e-3


def test_latch_zero_outside_the_bracket_falls_back_and_is_counted():
    true = ideal_thresholds() + OFFSETS
    zero = true.copy()
    zero[[3, 9]] += 0.008
    found, fallbacks = estimate(true, latch_zero=zero)
    assert fallbacks == 4
    assert np.max(np.abs(found[:, [3, 9]] - true[[3, 9]][None, :])) < 0.5 * 2 * 0.36 / 128 + 1e-9
    others = [k for k in range(17) if k not in (3, 9)]
    assert np.max(np.abs(found[:, others] - true[others][None, :])) < 1e-5


def test_latch_zero_inside_the_bracket_moves_the_estimate():
    true = ideal_thresholds() + OFFSETS
    zero = true + 0.001
    found, fallbacks = estimate(true, latch_zero=zero)
    moved = found - true[None, :]
    assert fallbacks <= 2
    assert np.median(moved) == pytest.approx(0.001, abs=2e-4)


def early_garbage_record():
    # comparator 0 flips at sample 6; a wrong early decision at sample 3 ties the best step
    true = ideal_thresholds() + OFFSETS
    true[0] = 0.7815
    columns = ramp_record(true, cycles=140, hold_cycles=6)
    time = columns["time"]
    read = 0.5e-9 + 5 * 2e-9 - th.READ_MARGIN
    columns["t0"][(time > read - 0.2e-9) & (time < read + 0.1e-9)] = 1.2
    return true, columns


def test_samples_before_the_start_are_left_out():
    true, columns = early_garbage_record()
    found, _ = th.parity_thresholds(*th.extract(columns))
    assert abs(found[1, 0] - true[0]) > 1e-3
    found, fallbacks = th.parity_thresholds(*th.extract(columns, start=8.5e-9))
    assert fallbacks == 0
    assert np.max(np.abs(found - true[None, :])) < 1e-5


@pytest.mark.parametrize("start", [2.4e-9, 2.6e-9, 4.4e-9, 4.6e-9])
def test_a_start_keeps_each_parity_on_its_edges(start):
    columns = ramp_record(ideal_thresholds() + OFFSETS, cycles=140, hold_cycles=6)
    vin, decisions, imbalance = th.extract(columns)
    later, later_decisions, later_imbalance = th.extract(columns, start=start)
    # edges at 0.5, 2.5 and 4.5 ns: 2 or 4 of them go, never an odd count
    dropped = len(vin) - len(later)
    assert dropped == (2 if start < 4.5e-9 else 4)
    assert np.array_equal(later, vin[dropped:])
    assert np.array_equal(later_decisions, decisions[:, dropped:])


def test_a_start_after_the_record_fails():
    columns = ramp_record(ideal_thresholds(), cycles=60, hold_cycles=4, ramp_cycles=50)
    with pytest.raises(RecordError):
        th.extract(columns, start=1e-6)


@pytest.mark.parametrize("shifts", [(0.007, 0.002), (0.002, 0.007), (-0.007, -0.002), (-0.002, 0.007)])
def test_parity_shifts_read_the_larger_in_either_order(shifts):
    true = ideal_thresholds() + OFFSETS
    clean, _ = estimate(true)
    rippled, fallbacks = estimate(true, parity_shifts=shifts)
    assert fallbacks == 0
    assert (rippled - clean)[0] == pytest.approx(np.full(17, shifts[0]), abs=1e-5)
    assert (rippled - clean)[1] == pytest.approx(np.full(17, shifts[1]), abs=1e-5)
    assert th.ripple_shift(clean, rippled) == pytest.approx(0.007, abs=1e-5)


def test_ripple_shift_picks_the_worst_in_either_order():
    small = np.array([[0.0, 0.001], [0.0, 0.0]])
    large = np.array([[0.0, 0.0], [0.004, 0.0]])
    zero = np.zeros((2, 2))
    assert th.ripple_shift(zero, small + large) == pytest.approx(0.004)
    assert th.ripple_shift(small + large, zero) == pytest.approx(0.004)
    assert th.ripple_shift(zero, -large) == pytest.approx(0.004)
    assert th.ripple_shift(zero, small - large) == pytest.approx(0.004)


def test_bubble_in_decisions_keeps_the_best_step():
    decisions = np.array([0] * 20 + [1] * 20)
    decisions[22] = 0
    decisions[15] = 1
    assert th.flip_bracket(decisions) == 20


def test_threshold_interpolates_the_imbalance():
    vin = np.array([0.90, 0.91, 0.92, 0.93])
    found, fell_back = th.threshold(vin, [0, 0, 1, 1], np.array([-3.0, -1.0, 3.0, 5.0]))
    assert not fell_back
    assert found == pytest.approx(0.9125)
    found, fell_back = th.threshold(vin, [0, 0, 1, 1], np.array([-3.0, -3.0, 1.0, 5.0]))
    assert found == pytest.approx(0.9175)


def test_imbalance_of_the_wrong_sign_falls_back():
    vin = np.array([0.90, 0.91, 0.92, 0.93])
    found, fell_back = th.threshold(vin, [0, 0, 1, 1], np.array([-3.0, 1.0, 3.0, 5.0]))
    assert fell_back and found == pytest.approx(0.915)
    found, fell_back = th.threshold(vin, [0, 0, 1, 1], np.array([-3.0, -2.0, -1.0, 5.0]))
    assert fell_back and found == pytest.approx(0.915)


def test_crossing_time_of_an_exponential():
    time = np.arange(0.0, 1e-9, 10e-12)
    latch = -0.01 * np.exp(time / LATCH_TAU)
    crossing = th.crossing_times(time, latch, np.array([0.0, 0.5e-9]), 0.5e-9, 0.08)
    assert crossing[0] == pytest.approx(LATCH_TAU * np.log(8.0), abs=1e-14)
    assert crossing[1] == 0.0
    assert np.isnan(th.crossing_times(time, latch, np.array([0.0]), 0.1e-9, 0.08)[0])


def growing_latch(starts, offset=0.0, tau=60e-12, swing=0.45):
    """Latch outputs that grow as (start + offset) exp(t / tau) - offset after each edge."""
    time = np.arange(0.0, 2e-9 * (len(starts) + 1), 5e-12)
    edges = 0.5e-9 + 2e-9 * np.arange(len(starts))
    latch = np.zeros_like(time)
    for edge, start in zip(edges, starts):
        inside = (time >= edge) & (time < edge + 1e-9)
        grown = (start + offset) * np.exp((time[inside] - edge) / tau) - offset
        latch[inside] = np.clip(grown, -swing, swing)
    return time, latch, edges


STARTS = np.array([0.02, -0.005, 0.03, -0.03, 0.011, -0.017, 0.006, -0.024, 0.015, -0.009, 0.027, -0.002])


def test_output_above_the_level_at_the_edge_crosses_at_once():
    time = np.arange(0.0, 1e-9, 10e-12)
    latch = np.where(time < 0.2e-9, 0.2 - time * 1e9, 0.01 * np.exp((time - 0.2e-9) / LATCH_TAU))
    assert th.crossing_times(time, latch, np.array([0.0]), 0.9e-9, 0.1)[0] == 0.0
    later = th.crossing_times(time, latch, np.array([0.15e-9]), 0.8e-9, 0.1)[0]
    assert later == pytest.approx(0.05e-9 + LATCH_TAU * np.log(10.0), abs=1e-13)


def test_imbalance_and_tau_of_exponential_growth():
    time, latch, edges = growing_latch(STARTS)
    imbalance, tau = th.imbalances(time, [latch], edges, 1e-9)
    assert tau == pytest.approx(60e-12, rel=2e-3)
    assert imbalance[0] == pytest.approx(STARTS, rel=5e-3)


def test_imbalance_ignores_the_cross_pair_offset():
    time, latch, edges = growing_latch(STARTS, offset=0.004)
    imbalance, _ = th.imbalances(time, [latch], edges, 1e-9, tau=60e-12)
    assert imbalance[0] == pytest.approx(STARTS + 0.004, rel=2e-3)


def test_too_few_clean_regenerations_fail():
    time, latch, edges = growing_latch(STARTS[:4])
    with pytest.raises(RecordError):
        th.imbalances(time, [latch], edges, 1e-9)


def test_a_smaller_growth_count_is_held_as_given():
    time, latch, edges = growing_latch(STARTS[:4])
    clean = len(STARTS[:4])
    imbalance, tau = th.imbalances(time, [latch], edges, 1e-9, minimum_growth=2)
    assert imbalance.shape == (1, clean)
    with pytest.raises(RecordError):
        th.imbalances(time, [latch], edges, 1e-9, minimum_growth=clean + 1)


def test_latch_without_swing_fails():
    time, latch, edges = growing_latch(STARTS, swing=0.03)
    with pytest.raises(RecordError):
        th.imbalances(time, [latch], edges, 1e-9)


def test_latch_that_never_regenerates_fails():
    columns = ramp_record(ideal_thresholds(), cycles=60, hold_cycles=4, ramp_cycles=50)
    columns["l1_5"][:] = 0.01
    with pytest.raises(RecordError):
        th.extract(columns)


def test_missing_first_latch_column_fails(tmp_path):
    columns = ramp_record(ideal_thresholds(), cycles=60, hold_cycles=4, ramp_cycles=50)
    del columns["l1_16"]
    with pytest.raises(RecordError):
        th.extract(columns)
    path = write_wrdata(tmp_path / "ramp.txt", columns)
    assert th.main([str(path)]) == 2


def test_decision_that_never_flips_fails():
    with pytest.raises(RecordError):
        th.flip_bracket(np.zeros(20, dtype=int))
    with pytest.raises(RecordError):
        th.flip_bracket(np.ones(20, dtype=int))


def test_shape_mismatch_fails():
    with pytest.raises(RecordError):
        th.ripple_shift(np.zeros((2, 17)), np.zeros((2, 16)))
    with pytest.raises(RecordError):
        th.parity_thresholds(np.zeros(10), np.zeros((17, 10)), np.zeros((17, 9)))


def test_command_prints_every_threshold(tmp_path, capsys):
    true = ideal_thresholds() + OFFSETS
    path = write_wrdata(tmp_path / "ramp.txt", ramp_record(true, cycles=140, hold_cycles=6))
    assert th.main([str(path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert len(printed) == 35
    assert printed["fallback_brackets"] == 0
    for k in range(17):
        assert printed[f"threshold_even_{k}_mv"] == pytest.approx(1e3 * true[k], abs=0.002)
        assert printed[f"threshold_odd_{k}_mv"] == pytest.approx(1e3 * true[k], abs=0.002)


def test_missing_record_fails(tmp_path):
    assert th.main([str(tmp_path / "absent.txt")]) == 2
