import numpy as np
import pytest

from locfa import ripple, wakeup
from recordgen import HIGH, PERIOD, ideal_thresholds, ramp_record, write_wrdata


def write_ripple_folder(folder, falling_shift, rising_shift):
    thresholds = ideal_thresholds()
    write_wrdata(folder / "ramp_clean.txt", ramp_record(thresholds))
    write_wrdata(folder / "ramp_falling.txt", ramp_record(thresholds, alternating_shift=falling_shift))
    write_wrdata(folder / "ramp_rising.txt", ramp_record(thresholds, alternating_shift=rising_shift))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("falling, rising", [(0.007, 0.001), (0.001, -0.007)])
def test_ripple_reports_the_worse_alignment(tmp_path, capsys, falling, rising):
    write_ripple_folder(tmp_path, falling, rising)
    assert ripple.main([str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["shift_mv"] == pytest.approx(7.0, abs=0.3)
    assert result["shift_falling_mv"] == pytest.approx(1e3 * abs(falling), abs=0.3)


def test_ripple_with_a_missing_record_fails(tmp_path):
    write_ripple_folder(tmp_path, 0.001, 0.001)
    (tmp_path / "ramp_rising.txt").unlink()
    assert ripple.main([str(tmp_path)]) == 2


def test_wakeup_time_and_clean_codes():
    columns = ramp_record(ideal_thresholds(), pd_release=0.5e-9, valid_cycle=16)
    result = wakeup.analyse(columns)
    assert result["bad_codes"] == 0
    # data_valid follows sample 16 out of the pipeline: 16 cycles, 3 more to its read, and the lag
    expected = 1e9 * (0.25 * PERIOD + 16 * PERIOD + 3.0 * PERIOD + 0.3e-9 + 50e-12 - 0.5e-9)
    assert result["valid_ns"] == pytest.approx(expected, abs=0.05)


def test_wakeup_counts_codes_off_by_more_than_one_lsb():
    thresholds = ideal_thresholds()
    thresholds[6:9] += 0.035
    result = wakeup.analyse(ramp_record(thresholds, pd_release=0.5e-9))
    assert result["bad_codes"] > 0


def test_wakeup_without_release_fails(tmp_path):
    columns = ramp_record(ideal_thresholds())
    columns["pdin"][:] = HIGH
    path = write_wrdata(tmp_path / "wakeup.txt", columns)
    assert wakeup.main([str(path)]) == 2


def test_wakeup_without_data_valid_fails(tmp_path):
    columns = ramp_record(ideal_thresholds(), pd_release=0.5e-9)
    columns["dv"][:] = 0.0
    path = write_wrdata(tmp_path / "wakeup.txt", columns)
    assert wakeup.main([str(path)]) == 2
