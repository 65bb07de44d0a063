import numpy as np
import pytest

from locfa import wakeup
from locfa.records import RecordError
from printed import figures
from recordgen import CKD_LAG, HIGH, PERIOD, STEP, ideal_thresholds, ramp_record, write_wrdata

# pd pulses with unequal wake-up times; the last release is neither the quickest nor the slowest
WAKE = [(0.0, 0.5e-9, 34.0e-9), (80e-9, 81e-9, 31.0e-9), (140e-9, 141.5e-9, 36.5e-9), (200e-9, 202e-9, 33.0e-9)]


def mid_bin_levels(count, codes=None, seed=11):
    if codes is None:
        codes = np.random.default_rng(seed).integers(-1, 17, count)
    return 0.80 + 0.020 * (np.asarray(codes) + 0.5)


def test_wakeup_reads_the_last_release(tmp_path, capsys):
    columns = ramp_record(ideal_thresholds(), cycles=140, levels=mid_bin_levels(140), wake=WAKE)
    path = write_wrdata(tmp_path / "wakeup.txt", columns)
    assert wakeup.main([str(path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"valid_ns", "bad_codes", "judged_samples", "pulses"}
    assert printed["pulses"] == 3
    assert printed["valid_ns"] == pytest.approx(33.0, abs=0.02)
    assert printed["bad_codes"] == 0
    assert printed["judged_samples"] == judged(columns)


def judged(columns):
    """Samples whose DATA_VALID, read 3.5 cycles after the sampling edge, is high."""
    time = columns["time"]
    cycles = round(time[-1] / PERIOD)
    edges = 0.25 * PERIOD + PERIOD * np.arange(cycles)
    falling = edges + 3.5 * PERIOD + CKD_LAG
    read = falling[falling < cycles * PERIOD - STEP] - 50e-12
    return int(np.count_nonzero(np.interp(read, time, columns["dv"]) > 0.5 * HIGH))


@pytest.mark.parametrize("last", [26.0e-9, 39.5e-9])
def test_wakeup_time_follows_the_last_release_only(last):
    wake = WAKE[:-1] + [(200e-9, 202e-9, last)]
    columns = ramp_record(ideal_thresholds(), cycles=140, levels=mid_bin_levels(140), wake=wake)
    assert wakeup.analyse(columns)["valid_ns"] == pytest.approx(1e9 * last, abs=0.02)


def test_code_one_and_a_quarter_lsb_off_is_bad():
    codes = np.array([2, 3, 12, 13, 14] * 28)
    codes[70] = 9
    levels = mid_bin_levels(len(codes), codes)
    levels[70] = 0.80 + 0.020 * 9.25
    thresholds = ideal_thresholds()
    thresholds[8:10] = 0.99
    result = wakeup.analyse(ramp_record(thresholds, cycles=len(codes), levels=levels, wake=WAKE[:1]))
    assert result["bad_codes"] == 1


def test_code_three_quarters_of_an_lsb_off_is_not_bad():
    codes = np.array([2, 3, 12, 13, 14] * 28)
    codes[70] = 9
    levels = mid_bin_levels(len(codes), codes)
    levels[70] = 0.80 + 0.020 * 8.75
    thresholds = ideal_thresholds()
    thresholds[8] = 0.99
    result = wakeup.analyse(ramp_record(thresholds, cycles=len(codes), levels=levels, wake=WAKE[:1]))
    assert result["bad_codes"] == 0


def test_impossible_flags_are_bad_even_within_one_lsb():
    columns = ramp_record(ideal_thresholds(), cycles=140, levels=mid_bin_levels(140, np.full(140, 0)), wake=WAKE[:1])
    window = (columns["time"] > 150e-9) & (columns["time"] < 152e-9)
    columns["unr"][window] = HIGH
    columns["code0"][window] = HIGH
    assert wakeup.analyse(columns)["bad_codes"] == 1
    columns["code0"][window] = 0.0
    assert wakeup.analyse(columns)["bad_codes"] == 0


def test_a_later_data_valid_glitch_does_not_move_the_wakeup_time():
    columns = ramp_record(ideal_thresholds(), cycles=140, levels=mid_bin_levels(140), wake=WAKE)
    glitch = (columns["time"] > 262e-9) & (columns["time"] < 263e-9)
    columns["dv"][glitch] = 0.0
    assert wakeup.analyse(columns)["valid_ns"] == pytest.approx(33.0, abs=0.02)


def test_bad_codes_while_data_valid_is_low_are_not_counted():
    thresholds = ideal_thresholds()
    thresholds[6:9] += 0.035
    columns = ramp_record(thresholds, cycles=140, levels=mid_bin_levels(140, np.full(140, 7)), wake=WAKE)
    bad = wakeup.analyse(columns)["bad_codes"]
    assert bad == judged(columns)
    columns["dv"][:] = np.where(columns["time"] < 70e-9, 0.0, columns["dv"])
    assert wakeup.analyse(columns)["bad_codes"] == judged(columns) < bad


def test_wakeup_without_release_fails(tmp_path):
    columns = ramp_record(ideal_thresholds())
    columns["pdin"][:] = HIGH
    path = write_wrdata(tmp_path / "wakeup.txt", columns)
    assert wakeup.main([str(path)]) == 2


def test_wakeup_without_data_valid_after_the_last_release_fails(tmp_path):
    columns = ramp_record(ideal_thresholds(), cycles=140, levels=mid_bin_levels(140), wake=WAKE)
    columns["dv"][columns["time"] > 200e-9] = 0.0
    path = write_wrdata(tmp_path / "wakeup.txt", columns)
    assert wakeup.main([str(path)]) == 2


def test_wakeup_with_a_missing_column_fails(tmp_path):
    columns = ramp_record(ideal_thresholds(), cycles=140, levels=mid_bin_levels(140), wake=WAKE)
    del columns["pdin"]
    path = write_wrdata(tmp_path / "wakeup.txt", columns)
    assert wakeup.main([str(path)]) == 2


@pytest.mark.parametrize("start, refused", [(34.3e-9, True), (34.8e-9, False)])
def test_pulse_while_data_valid_is_low_is_refused(start, refused):
    wake = WAKE[:1] + [(start, start + 1e-9, 31.0e-9)] + WAKE[2:]
    columns = ramp_record(ideal_thresholds(), cycles=140, levels=mid_bin_levels(140), wake=wake)
    if refused:
        with pytest.raises(RecordError, match="DATA_VALID is low"):
            wakeup.analyse(columns)
    else:
        assert wakeup.analyse(columns)["pulses"] == 3
