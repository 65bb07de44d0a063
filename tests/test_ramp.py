from pathlib import Path

import numpy as np
import pytest

from locfa import ramp
from locfa.records import RecordError, read_wrdata
from locfa.transfer import bin_distance_lsb, ideal_code
from recordgen import ideal_thresholds, ramp_record, write_wrdata


def analyse(columns):
    return ramp.analyse(columns)


def test_ideal_converter_meets_every_row():
    result = analyse(ramp_record(ideal_thresholds()))
    assert result.missing_codes == 0
    assert result.reversals == 0
    assert result.code_error_lsb < 0.01
    assert len(result.code) >= 128


def test_threshold_error_reads_its_size():
    thresholds = ideal_thresholds()
    thresholds[9] += 0.6 * 0.020
    result = analyse(ramp_record(thresholds))
    assert result.code_error_lsb == pytest.approx(0.6, abs=0.15)


def test_error_beyond_one_lsb_is_seen():
    thresholds = ideal_thresholds()
    thresholds[4] -= 1.4 * 0.020
    thresholds[3] -= 1.4 * 0.020
    result = analyse(ramp_record(thresholds))
    assert result.code_error_lsb == pytest.approx(1.4, abs=0.15)


def test_stuck_comparator_is_a_missing_code():
    thresholds = ideal_thresholds()
    thresholds[7] = 2.0
    result = analyse(ramp_record(thresholds))
    assert result.missing_codes >= 1


def test_downward_step_is_a_reversal():
    codes = np.array([5, 6, 6, 5, 6, 7])
    result = ramp.judge(0.80 + 0.02 * codes + 0.01, codes)
    assert result.reversals == 1


def test_codes_before_data_valid_are_not_judged():
    columns = ramp_record(ideal_thresholds(), valid_cycle=18)
    reset_state = columns["time"] < 20e-9
    columns["code3"][reset_state] = 1.2
    result = analyse(columns)
    assert result.reversals == 0
    assert result.missing_codes == 0


def test_worst_error_in_either_order():
    vin = np.array([0.805, 0.826])
    first = ramp.judge(vin, np.array([1, 1]))
    second = ramp.judge(vin[::-1], np.array([1, 1]))
    assert first.code_error_lsb == second.code_error_lsb == pytest.approx(0.75, abs=1e-6)


def test_bin_distance_sign():
    assert bin_distance_lsb(0.835, 0) == pytest.approx(0.75)
    assert bin_distance_lsb(0.795, 1) == pytest.approx(1.25)
    assert bin_distance_lsb(0.75, -1) == 0.0
    assert bin_distance_lsb(1.2, 16) == 0.0
    assert ideal_code(0.7999) == -1 and ideal_code(1.12) == 16 and ideal_code(0.8201) == 1


def test_impossible_flags_fail_the_error_row():
    columns = ramp_record(ideal_thresholds())
    late = columns["time"] > 200e-9
    columns["unr"][late] = 1.2
    result = analyse(columns)
    assert result.code_error_lsb >= 17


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


def test_data_valid_never_high_fails():
    columns = ramp_record(ideal_thresholds())
    columns["dv"][:] = 0.0
    with pytest.raises(RecordError):
        analyse(columns)


def test_undecided_output_level_fails():
    columns = ramp_record(ideal_thresholds())
    columns["code1"][:] = 0.6
    with pytest.raises(RecordError):
        analyse(columns)


def test_command_prints_figures(tmp_path, capsys):
    path = write_wrdata(tmp_path / "ramp.txt", ramp_record(ideal_thresholds()))
    assert ramp.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "missing_codes = 0" in out and "reversals = 0" in out


def test_case_with_nan_and_short_row_fails():
    case = Path(__file__).parent / "cases" / "ramp_garbled.txt"
    with pytest.raises(RecordError):
        read_wrdata(case, ramp.OUTPUTS)
