import numpy as np
import pytest

from locfa import thresholds as th
from locfa.records import RecordError

STEP = 0.36 / 128
GAIN = 8.0


def ramp_samples(count=140, start=0.78):
    return start + STEP * np.arange(count)


def comparator_record(vin, thresholds_v, latch_zero=None):
    """Decisions flip at the thresholds; the latch output crosses zero at latch_zero."""
    thresholds_v = np.asarray(thresholds_v, dtype=float)
    latch_zero = thresholds_v if latch_zero is None else np.asarray(latch_zero, dtype=float)
    decisions = (vin[None, :] > thresholds_v[:, None]).astype(int)
    latch = GAIN * (vin[None, :] - latch_zero[:, None])
    return decisions, latch


def test_known_thresholds_are_recovered():
    vin = ramp_samples()
    true = 0.80 + 0.02 * np.arange(17) + 0.0013 * np.sin(np.arange(17))
    decisions, latch = comparator_record(vin, true)
    found = th.thresholds(vin, decisions, latch)
    assert np.max(np.abs(found - true)) < 1e-5


def test_decision_alone_is_within_half_a_step():
    vin = ramp_samples()
    true = np.array([0.9012, 0.9541])
    decisions, _ = comparator_record(vin, true)
    found = th.thresholds(vin, decisions)
    assert np.max(np.abs(found - true)) <= 0.5 * STEP + 1e-9


def test_planted_cross_pair_offset_is_reported():
    vin = ramp_samples()
    edge_zero = np.array([0.9000])
    offset = 0.006
    decisions, latch = comparator_record(vin, edge_zero + offset, latch_zero=edge_zero)
    found = th.thresholds(vin, decisions, latch)[0]
    assert found - edge_zero[0] == pytest.approx(offset, abs=STEP)
    assert found - edge_zero[0] > 0.5 * offset


def test_bubble_in_decisions_keeps_the_best_step():
    vin = ramp_samples()
    decisions, _ = comparator_record(vin, [0.95])
    flip = int(np.argmax(decisions[0]))
    decisions[0, flip + 2] = 0
    decisions[0, flip - 5] = 1
    assert th.flip_bracket(decisions[0]) == flip


def alternating_record(shift, swap_phase=False):
    vin = ramp_samples(count=150)
    true = 0.80 + 0.02 * np.arange(17)
    clean = th.parity_thresholds(vin, *comparator_record(vin, true))
    parity = np.arange(len(vin)) % 2
    if swap_phase:
        parity = 1 - parity
    sign = np.where(parity == 0, 1.0, -1.0)
    decisions = (vin[None, :] > (true[:, None] + shift * sign[None, :])).astype(int)
    latch = GAIN * (vin[None, :] - true[:, None] - shift * sign[None, :])
    return clean, th.parity_thresholds(vin, decisions, latch)


@pytest.mark.parametrize("shift", [0.007, -0.007])
@pytest.mark.parametrize("swap_phase", [False, True])
def test_alternating_ripple_reads_its_full_shift(shift, swap_phase):
    clean, rippled = alternating_record(shift, swap_phase)
    assert th.ripple_shift(clean, rippled) == pytest.approx(0.007, abs=2e-4)


def test_ripple_shift_picks_the_worst_in_either_order():
    small = np.array([[0.0, 0.001], [0.0, 0.0]])
    large = np.array([[0.0, 0.0], [0.004, 0.0]])
    zero = np.zeros((2, 2))
    assert th.ripple_shift(zero, small + large) == pytest.approx(0.004)
    assert th.ripple_shift(small + large, zero) == pytest.approx(0.004)
    assert th.ripple_shift(zero, -large) == pytest.approx(0.004)


def test_decision_that_never_flips_fails():
    with pytest.raises(RecordError):
        th.flip_bracket(np.zeros(20, dtype=int))


def test_shape_mismatch_fails():
    with pytest.raises(RecordError):
        th.ripple_shift(np.zeros((2, 17)), np.zeros((2, 16)))


def test_missing_record_fails(tmp_path):
    assert th.main([str(tmp_path / "absent.txt")]) == 2
