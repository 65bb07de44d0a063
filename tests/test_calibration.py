import functools
import tempfile
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from locfa import calibration as cal
from locfa.records import RecordError, read_wrdata
from locfa.sampling import clock_edges
from locfa.transfer import threshold as ideal_threshold
from recordgen import HIGH, PERIOD, STEP, ideal_thresholds, ramp_record, square, write_wrdata

SUPPLY = 1.2
OFFSETS = 0.004 * np.sin(0.9 * np.arange(17) + 1.0)
KICK = -0.0004


def bisection_lines(threshold, tap, level_error=0.0, flip_step=None):
    low, high = -cal.SPAN, cal.SPAN
    lines = ["Circuit: bisection"]
    levels = []
    for step in range(cal.STEPS):
        middle = 0.5 * (low + high)
        level = tap + middle
        above = level + KICK > threshold
        decisions = [SUPPLY if above else 0.003] * 3
        if step == flip_step:
            decisions[0] = SUPPLY - decisions[0]
        logged = level + (level_error if step == 4 else 0.0)
        lines.append("bisect: " + " ".join(f"{x:.12g}" for x in [step, logged, *decisions]))
        levels.append(level)
        high, low = (middle, low) if above else (high, middle)
    lines.append("fingerprint: 12.5 -40.25 3")
    return "\n".join(lines) + "\n", levels


def bisection_record(path, levels):
    """VIN held at each step's level, less the preamps' kick, with the converter's clock."""
    time = np.arange(0.0, cal.LEAD_IN + cal.STEPS * cal.STEP_TIME, STEP)
    changes = [0.0] + [cal.LEAD_IN + cal.STEP_TIME * s for s in range(1, cal.STEPS)]
    index = np.searchsorted(changes, time, side="right") - 1
    vin = np.asarray(levels)[index] + KICK
    columns = {"time": time, "vin": vin, "ck": square(time, PERIOD, 0.5 * PERIOD + 0.1e-9),
               "decision": np.zeros_like(time)}
    return write_wrdata(path, columns)


def bisection_folder(folder, comparator, threshold, **options):
    folder.mkdir(parents=True)
    text, levels = bisection_lines(threshold, ideal_threshold(comparator), **options)
    (folder / "run.log").write_text(text)
    bisection_record(folder / "bisection.txt", levels)
    return folder


@pytest.mark.parametrize("offset", [0.0043, -0.0117, 0.0])
def test_bisection_reads_its_threshold_at_the_sampling_node(tmp_path, offset):
    comparator = 6
    true = ideal_threshold(comparator) + offset
    folder = bisection_folder(tmp_path / "bisect", comparator, true)
    found = cal.bisection_threshold(folder, comparator, SUPPLY)
    assert found == pytest.approx(true, abs=cal.SPAN / 2 ** cal.STEPS + 1e-12)


def test_input_offset_is_the_kick_at_the_sampling_edges(tmp_path):
    folder = bisection_folder(tmp_path / "bisect", 2, 0.843)
    rows = cal.read_bisection(folder / "run.log")
    assert cal.input_offset(folder / "bisection.txt", rows) == pytest.approx(KICK, abs=1e-9)


def test_one_flipped_decision_takes_the_majority(tmp_path):
    folder = bisection_folder(tmp_path / "bisect", 6, 0.9213, flip_step=3)
    assert cal.bisection_threshold(folder, 6, SUPPLY) == pytest.approx(0.9213, abs=cal.SPAN / 2 ** cal.STEPS + 1e-12)


@pytest.mark.parametrize("error, passes", [(0.5e-9, True), (-0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_logged_level_against_the_search(tmp_path, error, passes):
    folder = bisection_folder(tmp_path / "bisect", 6, 0.9213, level_error=error)
    if passes:
        cal.bisection_threshold(folder, 6, SUPPLY)
    else:
        with pytest.raises(RecordError):
            cal.bisection_threshold(folder, 6, SUPPLY)


@pytest.mark.parametrize("offset, passes", [(0.012, True), (-0.012, True), (0.05, False), (-0.05, False)])
def test_search_range_on_both_sides(tmp_path, offset, passes):
    folder = bisection_folder(tmp_path / "bisect", 6, ideal_threshold(6) + offset)
    if passes:
        assert cal.bisection_threshold(folder, 6, SUPPLY) == pytest.approx(ideal_threshold(6) + offset, abs=1e-4)
    else:
        with pytest.raises(RecordError):
            cal.bisection_threshold(folder, 6, SUPPLY)


def test_short_bisection_log_fails(tmp_path):
    folder = bisection_folder(tmp_path / "bisect", 6, 0.92)
    lines = (folder / "run.log").read_text().splitlines()
    (folder / "run.log").write_text("\n".join(lines[:7]) + "\n")
    with pytest.raises(RecordError):
        cal.read_bisection(folder / "run.log")


def test_garbled_bisection_line_fails(tmp_path):
    folder = bisection_folder(tmp_path / "bisect", 6, 0.92)
    text = (folder / "run.log").read_text().replace("bisect: 5 ", "bisect: 5 x")
    (folder / "run.log").write_text(text)
    with pytest.raises(RecordError):
        cal.read_bisection(folder / "run.log")


def test_undecided_bisection_step_fails(tmp_path):
    folder = bisection_folder(tmp_path / "bisect", 6, 0.92)
    lines = (folder / "run.log").read_text().splitlines()
    fields = lines[3].split()
    fields[2:5] = ["0.6", "0.6", "0.6"]
    lines[3] = " ".join(fields)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        cal.bisection_threshold(folder, 6, SUPPLY)


def test_missing_bisection_files_fail(tmp_path):
    with pytest.raises(RecordError):
        cal.read_bisection(tmp_path / "run.log")
    folder = bisection_folder(tmp_path / "bisect", 6, 0.92)
    (folder / "bisection.txt").unlink()
    with pytest.raises(RecordError):
        cal.bisection_threshold(folder, 6, SUPPLY)


@functools.lru_cache(maxsize=None)
def ramp_text(shifts=(0.0, 0.0), square_levels=(0.0, 0.0)):
    columns = ramp_record(ideal_thresholds() + OFFSETS, cycles=140, hold_cycles=6, parity_shifts=shifts)
    edges = 0.25 * PERIOD + PERIOD * np.arange(140)
    parity = np.clip(np.searchsorted(edges + 0.5 * PERIOD, columns["time"]), 0, 139) % 2
    columns["square"] = np.where(parity == 0, square_levels[0], square_levels[1])
    path = Path(tempfile.mkdtemp()) / "ramp.txt"
    write_wrdata(path, columns)
    return path.read_text()


@pytest.mark.parametrize("levels", [(-0.003, 0.003), (0.003, -0.003)])
def test_square_wave_is_read_back(tmp_path, levels):
    (tmp_path / "clean.txt").write_text(ramp_text())
    (tmp_path / "square.txt").write_text(ramp_text((-levels[0], -levels[1]), levels))
    clean, _ = cal.record_thresholds(tmp_path / "clean.txt")
    error, fallbacks, expected = cal.square_readback(tmp_path / "square.txt", clean)
    assert expected == pytest.approx(0.003)
    assert fallbacks == 0
    assert np.max(np.abs(error)) < 1e-5


def test_square_wave_of_the_wrong_sign_is_an_error_of_twice_its_size(tmp_path):
    levels = (-0.003, 0.003)
    (tmp_path / "clean.txt").write_text(ramp_text())
    (tmp_path / "square.txt").write_text(ramp_text(levels, levels))
    clean, _ = cal.record_thresholds(tmp_path / "clean.txt")
    error, _, _ = cal.square_readback(tmp_path / "square.txt", clean)
    assert np.max(np.abs(error)) == pytest.approx(0.006, abs=1e-5)


def test_square_wave_that_is_not_constant_on_a_parity_fails(tmp_path):
    (tmp_path / "clean.txt").write_text(ramp_text())
    (tmp_path / "square.txt").write_text(ramp_text((0.003, -0.003), (-0.003, -0.0036)))
    clean, _ = cal.record_thresholds(tmp_path / "clean.txt")
    cal.square_readback(tmp_path / "square.txt", clean)
    lines = (tmp_path / "square.txt").read_text().splitlines()
    names = lines[0].split()
    column = names.index("square")
    for i in range(len(lines) // 2, len(lines) // 2 + 400):
        fields = lines[i].split()
        fields[column] = "-0.0045"
        lines[i] = " ".join(fields)
    (tmp_path / "square.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        cal.square_readback(tmp_path / "square.txt", clean)


def test_whole_calibration_reads_known_errors(tmp_path):
    comparators = [3, 9]
    true = ideal_thresholds() + OFFSETS
    for k in comparators:
        bisection_folder(tmp_path / f"bisect_{k:02d}", k, true[k] + 0.0002)
        bisection_folder(tmp_path / f"reference_{k:02d}", k, true[k] + 0.0001)
    for name, text in (("clean", ramp_text()), ("square", ramp_text((0.003, -0.003), (-0.003, 0.003)))):
        (tmp_path / name).mkdir()
        (tmp_path / name / "ramp.txt").write_text(text)
        (tmp_path / name / "run.log").write_text("fingerprint: 12.5 -40.25 3\n")
    arguments = Namespace(comparators=comparators, reference=comparators, extra=[])
    figures, table = cal.analyse(tmp_path, arguments, SUPPLY)
    assert figures["threshold_error_mv"] == pytest.approx(0.2, abs=0.03)
    assert figures["reference_difference_3_mv"] == pytest.approx(-0.1, abs=0.06)
    assert figures["square_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["square_expected_mv"] == pytest.approx(3.0)
    assert figures["clean_parity_mv"] == pytest.approx(0.0, abs=0.01)
    assert [row[0] for row in table] == comparators


def test_calibration_with_another_draw_fails(tmp_path):
    comparators = [3]
    true = ideal_thresholds() + OFFSETS
    folder = bisection_folder(tmp_path / "bisect_03", 3, true[3])
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("-40.25", "-38.0"))
    for name in ("clean", "square"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "ramp.txt").write_text(ramp_text())
        (tmp_path / name / "run.log").write_text("fingerprint: 12.5 -40.25 3\n")
    with pytest.raises(RecordError):
        cal.analyse(tmp_path, Namespace(comparators=comparators, reference=[], extra=[]), SUPPLY)


def ramp_folder(tmp_path, comparators, error):
    true = ideal_thresholds() + OFFSETS
    for k in comparators:
        bisection_folder(tmp_path / f"bisect_{k:02d}", k, true[k] - error)
    for name, text in (("clean", ramp_text()), ("square", ramp_text((0.003, -0.003), (-0.003, 0.003)))):
        (tmp_path / name).mkdir()
        (tmp_path / name / "ramp.txt").write_text(text)
        (tmp_path / name / "run.log").write_text("fingerprint: 12.5 -40.25 3\n")


def test_ramp_slope_matches_the_ramp(tmp_path):
    (tmp_path / "ramp.txt").write_text(ramp_text())
    assert cal.ramp_slope(tmp_path / "ramp.txt", 0.0) == pytest.approx((1.14 - 0.78) / (128 * PERIOD), rel=1e-3)


@pytest.mark.parametrize("error, share, expected", [(0.0005, 1.0, 0.0), (0.0005, 0.4, 0.3), (0.0005, 2.0, 0.5)])
def test_aperture_takes_the_lag_off_the_error(tmp_path, error, share, expected):
    comparators = [3, 9]
    ramp_folder(tmp_path, comparators, error)
    slope = cal.ramp_slope(tmp_path / "clean" / "ramp.txt", cal.FIRST_SAMPLE)
    arguments = Namespace(comparators=comparators, reference=[], extra=[], aperture=share * error / slope)
    figures, _ = cal.analyse(tmp_path, arguments, SUPPLY)
    assert figures["threshold_error_mv"] == pytest.approx(0.5, abs=0.03)
    assert figures["aperture_threshold_error_mv"] == pytest.approx(expected, abs=0.03)


def test_no_aperture_no_figure(tmp_path):
    ramp_folder(tmp_path, [3], 0.0005)
    figures, _ = cal.analyse(tmp_path, Namespace(comparators=[3], reference=[], extra=[]), SUPPLY)
    assert "aperture_threshold_error_mv" not in figures


@pytest.mark.parametrize("left", [0, 2])
def test_ramp_slope_needs_three_edges(tmp_path, left):
    (tmp_path / "ramp.txt").write_text(ramp_text())
    columns = read_wrdata(tmp_path / "ramp.txt", ("ck",))
    edges = clock_edges(columns["time"], columns["ck"], rising=True)
    start = edges[-left] if left else edges[-1] + PERIOD
    with pytest.raises(RecordError):
        cal.ramp_slope(tmp_path / "ramp.txt", start)
    assert cal.ramp_slope(tmp_path / "ramp.txt", edges[-3]) == 0.0
