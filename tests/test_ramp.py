from pathlib import Path

import numpy as np
import pytest

from locfa import ramp
from locfa.records import RecordError, logic_level, read_wrdata
from locfa.sampling import read_instants
from locfa.transfer import bin_distance_lsb, ideal_code
from printed import figures
from recordgen import CKD_LAG, HIGH, PERIOD, STEP, ideal_thresholds, ramp_record, write_wrdata

CASES = Path(__file__).parent / "cases"


def judged_count(cycles, valid_cycle):
    """Samples with DATA_VALID high whose read edge, 3.5 cycles on, lies inside the record."""
    edges = 0.25 * PERIOD + PERIOD * np.arange(cycles)
    inside = edges + 3.5 * PERIOD + CKD_LAG < cycles * PERIOD - STEP
    return int(np.count_nonzero(inside & (np.arange(cycles) >= valid_cycle)))


def mid_bin_levels(count, seed=5):
    codes = np.random.default_rng(seed).integers(-1, 17, count)
    return 0.80 + 0.020 * (codes + 0.5), codes


def test_ideal_converter_prints_known_figures(tmp_path, capsys):
    path = write_wrdata(tmp_path / "ramp.txt", ramp_record(ideal_thresholds()))
    assert ramp.main([str(path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == {"missing_codes": 0, "reversals": 0, "code_error_lsb": 0.0,
                       "judged_samples": judged_count(152, 16)}
    assert printed["judged_samples"] == 133


def test_command_prints_a_threshold_error(tmp_path, capsys):
    thresholds = ideal_thresholds()
    thresholds[4] -= 1.4 * 0.020
    thresholds[3] -= 1.4 * 0.020
    path = write_wrdata(tmp_path / "ramp.txt", ramp_record(thresholds))
    assert ramp.main([str(path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["code_error_lsb"] == pytest.approx(1.4, abs=0.15)
    assert printed["missing_codes"] == 0
    assert printed["reversals"] == 0
    assert printed["judged_samples"] == 133


def test_every_sample_reads_its_own_code():
    levels, codes = mid_bin_levels(60)
    columns = ramp_record(ideal_thresholds(), cycles=60, levels=levels, valid_cycle=0)
    edges, vin, code, impossible, judged = ramp.read_samples(columns)
    assert np.all(judged)
    assert len(code) == judged_count(60, 0)
    assert np.array_equal(code, codes[:len(code)])
    assert np.allclose(vin, levels[:len(code)])
    assert not np.any(impossible)


@pytest.mark.parametrize("latency", [1.5, 3.5])
def test_latency_a_cycle_off_reads_other_samples(latency):
    levels, codes = mid_bin_levels(60)
    columns = ramp_record(ideal_thresholds(), cycles=60, levels=levels, valid_cycle=0)
    _, _, code, _, _ = ramp.read_samples(columns, latency_cycles=latency)
    assert np.count_nonzero(code != codes[:len(code)]) > 20


def test_a_read_after_the_falling_edge_is_the_next_sample():
    levels, codes = mid_bin_levels(60)
    columns = ramp_record(ideal_thresholds(), cycles=60, levels=levels, valid_cycle=0)
    time = columns["time"]
    edges = 0.25 * PERIOD + PERIOD * np.arange(60)
    falling = 0.75 * PERIOD + CKD_LAG + PERIOD * np.arange(60)
    before = read_instants(edges, falling, 2.5)
    after = read_instants(edges, falling, 2.5, margin=-50e-12)
    usable = np.isfinite(before) & np.isfinite(after)
    bits = lambda instants: sum((np.interp(instants[usable], time, columns[f"code{b}"]) > 0.6).astype(int) << b
                                for b in range(4))
    expected = np.clip(codes[:len(edges)][usable], 0, 15)
    assert np.array_equal(bits(before), expected)
    assert np.count_nonzero(bits(after) != expected) > 20


def test_read_instants_sit_before_the_falling_edge_three_and_a_half_cycles_on():
    edges = 0.25 * PERIOD + PERIOD * np.arange(10)
    falling = 0.75 * PERIOD + CKD_LAG + PERIOD * np.arange(10)
    instants = read_instants(edges, falling, 2.5)
    assert instants[0] == pytest.approx(edges[0] + 3.5 * PERIOD + CKD_LAG - 50e-12)
    assert np.all(np.isnan(instants[7:])) and np.all(np.isfinite(instants[:7]))


@pytest.mark.parametrize("latency", [2.0, 3.0, 0.0])
def test_latency_off_a_falling_edge_fails(latency):
    edges = 0.25 * PERIOD + PERIOD * np.arange(10)
    falling = 0.75 * PERIOD + PERIOD * np.arange(10)
    with pytest.raises(RecordError):
        read_instants(edges, falling, latency)


def test_threshold_error_reads_its_size():
    thresholds = ideal_thresholds()
    thresholds[9] += 0.6 * 0.020
    result = ramp.analyse(ramp_record(thresholds))
    assert result.code_error_lsb == pytest.approx(0.6, abs=0.15)
    assert result.missing_codes == 0


def test_ramp_that_never_goes_below_the_first_threshold_misses_unr():
    result = ramp.analyse(ramp_record(ideal_thresholds(), v_start=0.805))
    assert result.missing_codes == 1
    assert -1 not in result.code


def test_ramp_that_never_reaches_the_last_threshold_misses_ovr():
    result = ramp.analyse(ramp_record(ideal_thresholds(), v_stop=1.115))
    assert result.missing_codes == 1
    assert 16 not in result.code


@pytest.mark.parametrize("level", [2.0, -1.0])
def test_stuck_comparator_costs_exactly_one_code(level):
    thresholds = ideal_thresholds()
    thresholds[7] = level
    result = ramp.analyse(ramp_record(thresholds))
    assert result.missing_codes == 1
    assert result.code_error_lsb <= 1.0
    assert result.reversals == 0


def test_downward_step_is_a_reversal():
    codes = np.array([5, 6, 6, 5, 6, 7, 6])
    result = ramp.judge(0.80 + 0.02 * codes + 0.01, codes)
    assert result.reversals == 2


def test_codes_before_data_valid_are_not_judged():
    columns = ramp_record(ideal_thresholds(), valid_cycle=18)
    reset_state = columns["time"] < 20e-9
    columns["code3"][reset_state] = HIGH
    result = ramp.analyse(columns)
    assert result.reversals == 0
    assert result.missing_codes == 0
    assert len(result.code) == judged_count(152, 18)


def test_worst_error_in_either_order():
    vin = np.array([0.805, 0.826, 0.851])
    code = np.array([1, 1, 1])
    first = ramp.judge(vin, code)
    second = ramp.judge(vin[::-1], code)
    assert first.code_error_lsb == second.code_error_lsb == pytest.approx(0.75, abs=1e-9)


def test_bin_distance_sign():
    assert bin_distance_lsb(0.835, 0) == pytest.approx(0.75)
    assert bin_distance_lsb(0.795, 1) == pytest.approx(1.25)
    assert bin_distance_lsb(0.825, 3) == pytest.approx(1.75)
    assert bin_distance_lsb(0.75, -1) == 0.0
    assert bin_distance_lsb(0.81, -1) == pytest.approx(0.5)
    assert bin_distance_lsb(1.2, 16) == 0.0
    assert bin_distance_lsb(1.11, 16) == pytest.approx(0.5)
    assert ideal_code(0.7999) == -1 and ideal_code(1.12) == 16 and ideal_code(0.8201) == 1


@pytest.mark.parametrize("flags", [("unr",), ("ovr",), ("unr", "ovr")])
def test_impossible_flags_fail_the_error_row(flags):
    columns = ramp_record(ideal_thresholds())
    window = (columns["time"] > 200e-9) & (columns["time"] < 204e-9)
    for flag in flags:
        columns[flag][window] = HIGH
    result = ramp.analyse(columns)
    assert result.code_error_lsb == 18
    assert result.missing_codes == 0


def test_unr_with_a_nonzero_code_is_impossible():
    bits = [np.array([1, 0, 0]), np.array([0, 0, 0]), np.array([0, 0, 0]), np.array([0, 0, 1])]
    codes, impossible = ramp.extended_codes(bits, np.array([1, 1, 0]), np.array([0, 0, 1]))
    assert codes.tolist() == [-1, -1, 16]
    assert impossible.tolist() == [True, False, True]


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "absent.txt")
    assert ramp.main([str(tmp_path / "absent.txt")]) == 2


def test_garbled_record_fails(tmp_path):
    path = write_wrdata(tmp_path / "ramp.txt", ramp_record(ideal_thresholds(), cycles=60))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert ramp.main([str(path)]) == 2


def test_missing_column_fails(tmp_path):
    columns = ramp_record(ideal_thresholds())
    del columns["dv"]
    path = write_wrdata(tmp_path / "ramp.txt", columns)
    assert ramp.main([str(path)]) == 2


def test_too_few_valid_samples_fail():
    columns = ramp_record(ideal_thresholds(), valid_cycle=152 - 4 - 62)
    with pytest.raises(RecordError):
        ramp.analyse(columns)
    columns = ramp_record(ideal_thresholds(), valid_cycle=152 - 4 - 63)
    assert len(ramp.analyse(columns).code) == 64


def test_undecided_output_level_fails():
    columns = ramp_record(ideal_thresholds())
    columns["code1"][:] = 0.6
    with pytest.raises(RecordError):
        ramp.analyse(columns)


def test_case_with_a_short_row_fails():
    with pytest.raises(RecordError, match="columns|number"):
        read_wrdata(CASES / "ramp_garbled.txt", ramp.OUTPUTS)


def test_case_with_nan_reaches_the_finite_check():
    with pytest.raises(RecordError, match="not finite"):
        read_wrdata(CASES / "ramp_nan.txt", ramp.OUTPUTS)
    assert ramp.main([str(CASES / "ramp_nan.txt")]) == 2


def test_time_that_does_not_increase_fails(tmp_path):
    columns = ramp_record(ideal_thresholds(), cycles=30)
    columns["time"][100] = columns["time"][99]
    path = write_wrdata(tmp_path / "ramp.txt", columns)
    with pytest.raises(RecordError, match="time"):
        read_wrdata(path)


def test_impossible_samples_do_not_count_as_seen_codes():
    columns = ramp_record(ideal_thresholds())
    unr = columns["unr"] > 0.5 * HIGH
    columns["code1"][unr] = HIGH
    result = ramp.analyse(columns)
    assert result.missing_codes == 1
    assert result.code_error_lsb == 18


@pytest.mark.parametrize("share, level", [(0.25, 0), (0.35, None), (0.65, None), (0.75, 1)])
def test_logic_levels_on_both_sides(share, level):
    if level is None:
        with pytest.raises(RecordError):
            logic_level(np.array([0.0, share * HIGH]), HIGH)
    else:
        assert logic_level(np.array([share * HIGH]), HIGH).tolist() == [level]
