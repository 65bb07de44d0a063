from itertools import combinations

import numpy as np
import pytest

from locfa.encoder import Encoder, EncoderError, edge_distance, encode, extended_level, thermometer

LEVELS = range(-1, 17)


def pattern(level, wrong=()):
    bits = thermometer(level)
    bits[list(wrong)] ^= 1
    return bits


def reading(bits):
    return int(extended_level(*encode(bits)))


def distance(level, wrong):
    """A wrong comparator k lies k - level above the edge or level + 1 - k below it."""
    return max((k - level if k > level else level + 1 - k for k in wrong), default=0)


def near_edge(level):
    return [k for k in range(level - 2, level + 4) if 0 <= k <= 16]


def ramp(bits_of_level):
    return [reading(bits_of_level(level)) for level in LEVELS]


# clean thermometers and flags

@pytest.mark.parametrize("level", LEVELS)
def test_thermometer_reads_its_level(level):
    code, unr, ovr = encode(thermometer(level))
    assert int(code) == min(max(level, 0), 15)
    assert int(unr) == (level == -1)
    assert int(ovr) == (level == 16)


def test_flags_follow_the_end_comparators_after_correction():
    # t(0) alone still reads above REFB, because t(-1) = 1 outvotes t(1)
    assert [int(value) for value in encode(pattern(-1, (0,)))] == [0, 0, 0]
    assert [int(value) for value in encode(pattern(-1, (1,)))] == [0, 0, 0]
    assert [int(value) for value in encode(pattern(1, (0,)))] == [0, 0, 0]
    assert [int(value) for value in encode(pattern(0, (0,)))] == [0, 1, 0]
    assert [int(value) for value in encode(pattern(16, (15,)))] == [15, 0, 0]
    assert [int(value) for value in encode(pattern(15, (16,)))] == [15, 0, 1]
    assert [int(value) for value in encode(pattern(14, (16,)))] == [15, 0, 0]


def test_shapes_follow_the_leading_axes():
    bits = np.stack([np.stack([thermometer(level) for level in (2, 9, 16)])] * 2)
    code, unr, ovr = encode(bits)
    assert code.shape == unr.shape == ovr.shape == (2, 3)
    assert code.tolist() == [[2, 9, 15]] * 2
    assert ovr.tolist() == [[0, 0, 1]] * 2
    assert encode(thermometer(5))[0].shape == ()
    assert encode(thermometer(5).astype(bool))[0] == 5


# bubbles

def test_known_bubbles():
    assert reading(pattern(8, (5,))) == 8
    assert reading(pattern(8, (12,))) == 8
    assert reading(pattern(8, (9,))) == 9
    assert reading(pattern(8, (8,))) == 7
    # two places above: the majority reads the right comparator between as the bubble
    assert reading(pattern(8, (10,))) == 9
    assert reading(pattern(8, (7,))) == 7


@pytest.mark.parametrize("level", LEVELS)
def test_lone_wrong_comparator_three_places_away_costs_nothing(level):
    for k in range(17):
        error = reading(pattern(level, (k,))) - level
        if distance(level, (k,)) >= 3:
            assert error == 0, k
        else:
            assert abs(error) == 1, k


def test_read_out_without_the_majority_takes_the_raw_decisions():
    bits = pattern(9, (6,))
    assert int(encode(bits)[0]) == 9
    assert int(encode(bits, majority=False)[0]) == 10
    assert [int(value) for value in encode(pattern(-1, (1,)), majority=False)] == [1, 1, 0]
    assert [int(value) for value in encode(pattern(16, (16,)), majority=False)] == [15, 0, 0]
    for level in LEVELS:
        assert reading(thermometer(level)) == int(extended_level(*encode(thermometer(level), majority=False)))


def test_known_double_bubbles():
    # an or-rom of the one-to-zero lines reads 15 and 7 here
    assert reading(pattern(8, (7, 10))) == 6
    assert reading(pattern(4, (3, 6))) == 2
    assert reading(pattern(8, (6, 7))) == 5


@pytest.mark.parametrize("level", LEVELS)
def test_double_bubble_error_within_its_distance(level):
    patterns = [wrong for count in range(3) for wrong in combinations(near_edge(level), count)]
    assert len(patterns) == {-1: 7, 0: 11, 1: 16, 14: 16, 15: 11, 16: 7}.get(level, 22)
    for wrong in patterns:
        bits = pattern(level, wrong)
        assert edge_distance(bits, level) == distance(level, wrong)
        code, unr, ovr = (int(value) for value in encode(bits))
        assert not (unr and (ovr or code)) and not (ovr and code != 15), wrong
        assert abs(reading(bits) - level) <= distance(level, wrong), wrong


def test_edge_distance_counts_from_the_comparator_beside_the_edge():
    assert edge_distance(thermometer(8), 8) == 0
    assert edge_distance(pattern(8, (9,)), 8) == 1
    assert edge_distance(pattern(8, (8,)), 8) == 1
    assert edge_distance(pattern(8, (11, 7)), 8) == 3
    assert edge_distance(pattern(8, (10, 5)), 8) == 4
    assert edge_distance(pattern(-1, (2,)), -1) == 3
    assert edge_distance(pattern(16, (14,)), 16) == 3


# stuck and swapped comparators

@pytest.mark.parametrize("stuck", [0, 1])
@pytest.mark.parametrize("k", range(17))
def test_stuck_comparator_misses_exactly_one_level(k, stuck):
    def stuck_bits(level):
        bits = thermometer(level)
        bits[k] = stuck
        return bits

    readings = ramp(stuck_bits)
    assert np.all(np.diff(readings) >= 0)
    assert np.all(np.abs(np.array(readings) - np.array(LEVELS)) <= 1)
    missing = sorted(set(LEVELS) - set(readings))
    assert len(missing) == 1
    if 2 <= k <= 15:
        assert missing == [k + 1 if stuck == 0 else k - 2]


@pytest.mark.parametrize("shift", [0.6, 0.8, 1.0])
@pytest.mark.parametrize("k", range(16))
def test_swapped_thresholds_stay_monotonic(k, shift):
    thresholds = np.arange(17, dtype=float)
    thresholds[k] += shift
    thresholds[k + 1] -= shift
    vin = np.arange(-150, 1751) / 100.0 + 0.005
    bits = (vin[:, None] > thresholds).astype(int)
    readings = extended_level(*encode(bits))
    assert np.all(np.diff(readings) >= 0)
    assert np.all(np.abs(readings - np.clip(np.floor(vin), -1, 16)) <= 1)
    assert set(readings.tolist()) == set(LEVELS)


# garbled decisions

@pytest.mark.parametrize("bits", [
    np.zeros(16, int),
    np.zeros(18, int),
    np.zeros((17, 1), int),
    np.array(1),
    np.full(17, 2),
    np.r_[np.ones(16), -1],
    np.r_[np.ones(16), 0.5],
    np.r_[np.ones(16), np.nan],
    np.array(["1"] * 17),
    [None] * 17,
])
def test_garbled_decisions_fail(bits):
    with pytest.raises(EncoderError):
        encode(bits)


# registers

def released(encoder, bits=None):
    bits = thermometer(3) if bits is None else bits
    encoder.set_pd(1)
    encoder.set_pd(0)
    return bits


def test_outputs_unknown_until_the_first_clear():
    encoder = Encoder()
    with pytest.raises(EncoderError):
        encoder.outputs()
    encoder.fall(thermometer(4))
    encoder.fall(thermometer(4))
    with pytest.raises(EncoderError):
        encoder.outputs()
    encoder.set_pd(1)
    assert encoder.outputs() == (0, 0, 0, 0)


def test_code_follows_one_edge_after_its_capture():
    encoder = Encoder()
    released(encoder)
    encoder.fall(thermometer(6))
    assert encoder.outputs()[:3] == (0, 1, 0)
    encoder.fall(thermometer(11))
    assert encoder.outputs()[:3] == (6, 0, 0)
    encoder.fall(thermometer(16))
    assert encoder.outputs()[:3] == (11, 0, 0)
    encoder.fall(thermometer(16))
    assert encoder.outputs()[:3] == (15, 0, 1)


def test_data_valid_rises_on_the_sixteenth_edge_after_release():
    encoder = Encoder()
    released(encoder)
    valid = []
    for _ in range(20):
        encoder.fall(thermometer(8))
        valid.append(encoder.outputs()[3])
    assert valid.index(1) == 15
    assert all(valid[15:])


def test_pd_clears_at_once_and_holds_while_asserted():
    encoder = Encoder()
    released(encoder)
    for _ in range(18):
        encoder.fall(thermometer(16))
    assert encoder.outputs() == (15, 0, 1, 1)
    encoder.set_pd(1)
    assert encoder.outputs() == (0, 0, 0, 0)
    for _ in range(5):
        encoder.fall(thermometer(16))
    assert encoder.outputs() == (0, 0, 0, 0)
    encoder.set_pd(0)
    encoder.fall(thermometer(16))
    assert encoder.outputs() == (0, 1, 0, 0)
    encoder.fall(thermometer(16))
    assert encoder.outputs() == (15, 0, 1, 0)


def test_pd_in_the_wake_count_restarts_it():
    encoder = Encoder()
    released(encoder)
    for _ in range(10):
        encoder.fall(thermometer(2))
    released(encoder)
    valid = []
    for _ in range(17):
        encoder.fall(thermometer(2))
        valid.append(encoder.outputs()[3])
    assert valid.index(1) == 15


def test_pd_level_other_than_0_or_1_fails():
    with pytest.raises(EncoderError):
        Encoder().set_pd(2)
